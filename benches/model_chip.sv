`timescale 1ns / 1ns

module model_chip;

    localparam real PERIOD = 40000.0;

    real        temperature = 27.0;
    real        vtgt = 0.600;
    real        vref;
    logic       trim_clk = 0;
    logic       trim_mode = 0;
    logic       pd = 1;
    logic [4:0] trim = 5'd0;
    logic [4:0] code, trim_q;
    logic       shift, comp_clk, comp_en, trim_done, ready, dec;

    sorva_trim trim_logic (.*);
    sorva_model macro (.*);

    always #(PERIOD / 2) trim_clk = ~trim_clk;

    // production trim at 27 C, the tester storing TRIM_Q while TRIM_DONE is high
    initial begin
        #(PERIOD) pd = 0;
        #(PERIOD) trim_mode = 1;
        repeat (10) @(posedge trim_clk);
        if (trim_done !== 1'b1)
            $fatal(1, "TRIM_DONE did not rise within 10 trim clocks");
        trim = trim_q;
        #(PERIOD / 4) trim_mode = 0;
        #(PERIOD);
        $display("code = %0d", trim);
        $display("trimmed = %.9f", vref);

        // the stored code held from 0 to 85 C
        for (int celsius = 0; celsius <= 85; celsius += 5) begin
            temperature = celsius;
            #1 $display("vref %0d = %.9f", celsius, vref);
        end
        $finish;
    end

endmodule
