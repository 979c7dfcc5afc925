`timescale 1ns / 1ns

// one power-up: PD and ready unknown from time zero until their given times (ns)
module fsm_reset_order #(
    parameter string NAME = "",
    parameter int PD_AT = 0,
    parameter bit PD_HIGH = 0,
    parameter int PD_FALL = 0,
    parameter int READY_AT = 0,
    parameter int READY_RISE = 0
) (
    input logic trim_clk
);

    localparam int SETTLED = PD_AT > READY_AT ? PD_AT : READY_AT;
    localparam int BITS = 14;

    logic       trim_mode, pd, ready, dec;
    logic [4:0] trim, code, trim_q;
    logic       shift, comp_clk, comp_en, trim_done;
    real        vref;
    real        vtgt = 0.6;
    real        temperature = 27.0;

    sorva_trim trim_logic (
        .trim_clk, .trim_mode, .pd, .ready, .dec, .trim,
        .code, .shift, .comp_clk, .comp_en, .trim_q, .trim_done
    );

    sorva_model model (
        .temperature, .pd, .code, .shift, .vtgt, .comp_clk,
        .vref, .ready(), .dec
    );

    // tester
    initial begin
        #1;
        trim_mode = 1;
        trim = 5'b01110;
    end

    initial begin
        #(PD_AT);
        pd = PD_HIGH;
        if (PD_HIGH) begin
            #(PD_FALL - PD_AT);
            pd = 0;
        end
    end

    // ready is low until the start-up leg releases
    initial begin
        #(READY_AT);
        ready = 0;
        #(READY_RISE - READY_AT);
        ready = 1;
    end

    // unknown output bits once PD and ready are known
    logic [BITS-1:0] outputs;
    bit   [BITS-1:0] seen = '0;
    int              samples = 0;
    bit              done_seen = 0;

    assign outputs = {code, shift, comp_clk, comp_en, trim_q, trim_done};

    task automatic sample();
        for (int index = 0; index < BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                seen[index] = 1;
        samples++;
    endtask

    always @(outputs, trim_clk, pd, ready)
        if ($time > SETTLED) begin
            #1;
            sample();
        end

    initial begin
        #(SETTLED + 1);
        forever begin
            sample();
            #1000;
        end
    end

    always @(posedge trim_done)
        done_seen = 1;

    function automatic string names();
        string labels[BITS] = '{"code[4]", "code[3]", "code[2]", "code[1]", "code[0]", "shift", "comp_clk",
                                "comp_en", "trim_q[4]", "trim_q[3]", "trim_q[2]", "trim_q[1]", "trim_q[0]",
                                "trim_done"};
        names = "";
        for (int index = BITS - 1; index >= 0; index--)
            if (seen[index])
                names = {names, names == "" ? "" : " ", labels[BITS - 1 - index]};
    endfunction

    task automatic report(inout int total);
        int    count;
        string line;

        count = 0;
        for (int index = 0; index < BITS; index++)
            count += seen[index];
        total += count;

        line = $sformatf("order %s: %0d unknown bits over %0d samples from %0d us", NAME, count, samples, SETTLED / 1000);
        if (count > 0)
            line = {line, " (", names(), ")"};
        if (done_seen)
            line = {line, $sformatf(", TRIM_DONE rose, code %0d", trim_q)};
        else
            line = {line, ", TRIM_DONE never rose"};
        $display("%s", line);
    endtask

endmodule

module fsm_reset_tb;

    localparam int HALF = 20_000;
    localparam int END = 600_000;

    logic trim_clk = 0;

    initial forever
        #HALF trim_clk = ~trim_clk;

    // PD low or held high, and ready low, settling in each order
    fsm_reset_order #(.NAME("pd_low_then_ready_low"), .PD_AT(10_000), .READY_AT(30_000), .READY_RISE(130_000))
        pd_low_then_ready_low (.trim_clk);
    fsm_reset_order #(.NAME("ready_low_then_pd_low"), .READY_AT(10_000), .PD_AT(30_000), .READY_RISE(130_000))
        ready_low_then_pd_low (.trim_clk);
    fsm_reset_order #(.NAME("pd_low_with_ready_low"), .PD_AT(10_000), .READY_AT(10_000), .READY_RISE(130_000))
        pd_low_with_ready_low (.trim_clk);
    fsm_reset_order #(.NAME("pd_high_then_ready_low"), .PD_AT(10_000), .PD_HIGH(1), .PD_FALL(90_000),
                      .READY_AT(30_000), .READY_RISE(130_000))
        pd_high_then_ready_low (.trim_clk);
    fsm_reset_order #(.NAME("ready_low_then_pd_high"), .READY_AT(10_000), .PD_AT(30_000), .PD_HIGH(1),
                      .PD_FALL(90_000), .READY_RISE(130_000))
        ready_low_then_pd_high (.trim_clk);
    fsm_reset_order #(.NAME("ready_released_then_pd_low"), .READY_AT(10_000), .READY_RISE(50_000), .PD_AT(90_000))
        ready_released_then_pd_low (.trim_clk);

    initial begin
        int total;

        total = 0;
        #(END);
        pd_low_then_ready_low.report(total);
        ready_low_then_pd_low.report(total);
        pd_low_with_ready_low.report(total);
        pd_high_then_ready_low.report(total);
        ready_low_then_pd_high.report(total);
        ready_released_then_pd_low.report(total);
        $display("unknowns = %0d", total);
        $finish;
    end

endmodule
