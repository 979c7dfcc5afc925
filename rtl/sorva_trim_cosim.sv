`timescale 1ns / 1ns

// d_cosim maps the first node of each bracket list to the most significant bit
module sorva_trim_cosim (
    input  logic [9:0]  pins_in,
    output logic [13:0] pins_out
);

    logic       trim_clk, trim_mode, pd, ready, dec;
    logic [4:0] trim, code, trim_q;
    logic       shift, comp_clk, comp_en, trim_done;

    // The inputs are delayed by 1 ns because d_cosim sets their first values before any process has started,
    // so a reset present from time zero would otherwise never be seen as an edge. The precision is 1 ns
    // because ngspice may step back a few tens of picoseconds after the logic has advanced, and the shim
    // reports a time reversal whenever such a step exceeds one tick.
    assign #1 {trim_clk, trim_mode, pd, ready, dec, trim} = pins_in;

    assign pins_out = {code, shift, comp_clk, comp_en, trim_q, trim_done};

    sorva_trim trim_logic (.*);

endmodule
