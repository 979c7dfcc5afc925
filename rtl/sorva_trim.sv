`timescale 1ns / 1ns

module sorva_trim (
    input  logic       trim_clk,
    input  logic       trim_mode,
    input  logic       pd,
    input  logic       ready,
    input  logic       dec,
    input  logic [4:0] trim,
    output logic [4:0] code,
    output logic       shift,
    output logic       comp_clk,
    output logic       comp_en,
    output logic [4:0] trim_q,
    output logic       trim_done
);

    logic       hold;
    logic [1:0] sync;
    logic       active;
    logic [4:0] sar;
    logic [4:0] trial;

    assign hold = ~trim_mode | pd | ~ready;

    // reset synchroniser
    always_ff @(posedge trim_clk or posedge hold) begin
        if (hold)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign active = sync[1];

    // successive approximation
    always_ff @(posedge trim_clk or negedge active) begin
        if (!active) begin
            sar       <= 5'b10000;
            trial     <= 5'b10000;
            trim_done <= 1'b0;
        end else if (trial != 5'b00000) begin
            sar   <= (dec ? sar & ~trial : sar) | (trial >> 1);
            trial <= trial >> 1;
        end else begin
            trim_done <= 1'b1;
        end
    end

    // comparator clock gate
    // comp_en only moves on rising trim_clk edges, while the inverted clock is already low,
    // so the AND cannot glitch.
    assign comp_en  = active & ~trim_done;
    assign comp_clk = ~trim_clk & comp_en;

    assign shift  = comp_en;
    assign code   = active ? sar : trim;
    assign trim_q = sar;

endmodule
