`timescale 1ns / 1ns

module fsm_tb;

    localparam time PERIOD = 40_000;
    localparam time HALF = PERIOD / 2;
    localparam time QUARTER = PERIOD / 4;
    localparam real CELSIUS = 27.0;
    localparam real CLOSE = 0.01;
    localparam real FAR = 0.05;

    // tester, driven from 1 ns so that the first reset is an edge
    logic       trim_clk = 0;
    logic       trim_mode;
    logic       pd;
    logic       ready_allowed;
    logic [4:0] trim;
    real        vtgt = 0.6;
    real        temperature = CELSIUS;

    // chip
    logic       ready_model, ready, dec;
    logic [4:0] code, trim_q;
    logic       shift, comp_clk, comp_en, trim_done;
    real        vref;

    // ready is the model's, and the bench can pull it low on its own
    assign ready = ready_model & ready_allowed;

    sorva_trim trim_logic (
        .trim_clk, .trim_mode, .pd, .ready, .dec, .trim,
        .code, .shift, .comp_clk, .comp_en, .trim_q, .trim_done
    );

    sorva_model model (
        .temperature, .pd, .code, .shift, .vtgt, .comp_clk,
        .vref, .ready(ready_model), .dec
    );

    // clock, free running, with a pause on request
    int  pause_high = 0;
    int  pause_low = 0;
    time fall_time = 0;

    initial forever begin
        #HALF;
        trim_clk = 1;
        if (pause_high > 0) begin
            #(pause_high * PERIOD);
            pause_high = 0;
        end
        #HALF;
        fall_time = $time;
        trim_clk = 0;
        if (pause_low > 0) begin
            #(pause_low * PERIOD);
            pause_low = 0;
        end
    end

    // reference count of rising edges since the release
    logic released;
    int   edges = 0;

    assign released = trim_mode & ~pd & ready;

    always @(posedge trim_clk or negedge released)
        if (!released)
            edges <= 0;
        else if (edges < 1000)
            edges <= edges + 1;

    // tester latch
    logic [4:0] stored;
    bit         stored_valid = 0;
    int         done_edge = 0;

    always @(negedge released) begin
        stored_valid = 0;
        stored = 'x;
        done_edge = 0;
    end

    always @(posedge trim_done) begin
        #2;
        if (trim_done === 1'b1) begin
            stored = trim_q;
            stored_valid = 1;
            done_edge = edges;
        end
    end

    // case bookkeeping
    // A miss before the first case, in the idle start, is kept and counted against that case.
    string case_name;
    string case_reason = "";
    string case_found = "";
    int    case_misses = 0;
    int    failures = 0;

    task automatic miss(input string reason);
        if (case_misses == 0)
            case_reason = reason;
        case_misses++;
    endtask

    task automatic open_case(input string name);
        case_name = name;
    endtask

    task automatic close_case();
        if (case_misses == 0) begin
            $display("case %s: pass, %s", case_name, case_found);
        end else begin
            failures++;
            $display("case %s: fail, %s (%0d misses); %s", case_name, case_reason, case_misses, case_found);
        end
        case_reason = "";
        case_found = "";
        case_misses = 0;
    endtask

    // outputs against the reference, 1 ns after every change
    task automatic check_outputs();
        logic sar_selected, searching, finished;

        sar_selected = released && edges >= 2;
        searching = sar_selected && edges < 8;
        finished = released && edges >= 8;

        if (shift !== searching)
            miss($sformatf("shift %b after edge %0d at %0t ns", shift, edges, $time));
        if (comp_en !== searching)
            miss($sformatf("comp_en %b after edge %0d at %0t ns", comp_en, edges, $time));
        if (comp_clk !== (searching & ~trim_clk))
            miss($sformatf("comp_clk %b with trim_clk %b after edge %0d at %0t ns", comp_clk, trim_clk, edges, $time));
        if (trim_done !== finished)
            miss($sformatf("trim_done %b after edge %0d at %0t ns", trim_done, edges, $time));
        if (code !== (sar_selected ? trim_q : trim))
            miss($sformatf("code %b with trim %b and trim_q %b after edge %0d at %0t ns",
                           code, trim, trim_q, edges, $time));
        if (stored_valid && trim_done === 1'b1 && trim_q !== stored)
            miss($sformatf("trim_q moved from %0d to %0d while trim_done was high at %0t ns", stored, trim_q, $time));
    endtask

    always @(trim_clk, trim_mode, pd, ready, trim, code, shift, comp_clk, comp_en, trim_q, trim_done) begin
        #1;
        check_outputs();
    end

    // the strongarm may only be clocked by a falling trim clock
    always @(posedge comp_clk)
        if ($time != fall_time)
            miss($sformatf("comp_clk rose at %0t ns, not on a falling trim_clk", $time));

    // VTGT against the model's own VREF during the search
    function automatic real search_level(input int value);
        return model.reference(value, 1'b1, CELSIUS);
    endfunction

    function automatic real step(input int value);
        return search_level(value + 1) - search_level(value);
    endfunction

    function automatic int predicted(input real target);
        predicted = 0;
        for (int value = 0; value < 32; value++)
            if (search_level(value) - target <= model.offset)
                predicted = value;
    endfunction

    // tester steps
    task automatic mid_low();
        @(negedge trim_clk);
        #QUARTER;
    endtask

    task automatic after_edge(input int count);
        wait (edges >= count);
    endtask

    task automatic release_trim();
        mid_low();
        trim_mode = 1;
    endtask

    task automatic prepare(input real target, input int expected);
        vtgt = target;
        trim = ~expected[4:0];
        if (predicted(target) != expected)
            miss($sformatf("placement: VTGT %.6f V gives code %0d on the model, not %0d",
                           target, predicted(target), expected));
    endtask

    // runs on past edge 8, checks the code stored at TRIM_DONE and the trimmed VREF, and ends the trim
    task automatic conclude(input real target, input int expected, input bit in_reach, input string label);
        real error, allowed;

        after_edge(10);
        #1;
        if (!stored_valid) begin
            miss($sformatf("%s: no TRIM_DONE by edge 10", label));
        end else begin
            if (stored !== expected[4:0])
                miss($sformatf("%s: code %0d, expected %0d", label, stored, expected));
            if (done_edge != 8)
                miss($sformatf("%s: TRIM_DONE on edge %0d", label, done_edge));
            if (in_reach) begin
                error = vref - (target + model.offset);
                allowed = model.reference(stored, 1'b0, CELSIUS) - search_level(stored);
                if (error > allowed * (1.0 + 1e-9) || -error > allowed * (1.0 + 1e-9))
                    miss($sformatf("%s: trimmed VREF %.6f V is %.3f mV from VTGT plus offset", label, vref, error * 1e3));
            end
        end
        case_found = {case_found, case_found == "" ? "" : ", ", $sformatf("%s gave %0d", label, stored)};

        mid_low();
        trim_mode = 0;
        trim = expected[4:0];
        repeat (2) @(posedge trim_clk);
        #QUARTER;
    endtask

    task automatic search(input real target, input int expected, input bit in_reach, input string label);
        prepare(target, expected);
        release_trim();
        conclude(target, expected, in_reach, label);
    endtask

    // every code, VTGT just inside each end of its window and just outside
    task automatic code_case(input int value);
        open_case($sformatf("code_%02d", value));
        if (value > 0) begin
            search(search_level(value) + CLOSE * step(value), value, 1, "inside low");
            search(search_level(value) - CLOSE * step(value - 1), value - 1, 1, "outside low");
        end
        if (value < 31) begin
            search(search_level(value + 1) - CLOSE * step(value), value, 1, "inside high");
            search(search_level(value + 1) + CLOSE * step(value + 1), value + 1, 1, "outside high");
        end
        close_case();
    endtask

    task automatic reach_cases();
        open_case("vref_above_reach");
        search(search_level(0) - CLOSE * step(0), 0, 0, "0.01 LSB below code 0");
        search(search_level(0) - FAR, 0, 0, "50 mV below code 0");
        close_case();

        open_case("vref_below_reach");
        search(search_level(32) + CLOSE * step(31), 31, 0, "one step and 0.01 LSB above code 31");
        search(search_level(31) + FAR, 31, 0, "50 mV above code 31");
        close_case();
    endtask

    // comparator offset: the threshold moves to search_level(code) - offset
    task automatic offset_case(input string name, input real offset, input int centre_code);
        real saved;

        saved = model.offset;
        model.offset = offset;
        open_case(name);
        search(search_level(14) + 0.5 * step(14), centre_code, 1, "centre of code 14");
        search(search_level(14) - offset - CLOSE * step(13), 13, 1, "below threshold 13 to 14");
        search(search_level(14) - offset + CLOSE * step(14), 14, 1, "above threshold 13 to 14");
        close_case();
        model.offset = saved;
    endtask

    function automatic real centre(input int value);
        return search_level(value) + 0.5 * step(value);
    endfunction

    task automatic trim_mode_case();
        open_case("trim_mode_dropped");

        prepare(centre(21), 21);
        release_trim();
        after_edge(5);
        #QUARTER;
        trim_mode = 0;
        repeat (2) @(posedge trim_clk);
        release_trim();
        conclude(centre(21), 21, 1, "low from 10 us after edge 5 for two periods");

        prepare(centre(10), 10);
        release_trim();
        after_edge(6);
        mid_low();
        trim_mode = 0;
        #(QUARTER / 2);
        trim_mode = 1;
        conclude(centre(10), 10, 1, "low for 5 us from 30 us after edge 6");

        close_case();
    endtask

    task automatic pd_case();
        open_case("pd_raised");

        prepare(centre(11), 11);
        release_trim();
        after_edge(5);
        mid_low();
        pd = 1;
        repeat (3) @(posedge trim_clk);
        mid_low();
        pd = 0;
        conclude(centre(11), 11, 1, "high from 30 us after edge 5 for three periods");

        prepare(centre(25), 25);
        release_trim();
        after_edge(9);
        #QUARTER;
        pd = 1;
        repeat (2) @(posedge trim_clk);
        mid_low();
        pd = 0;
        conclude(centre(25), 25, 1, "high from 10 us after edge 9 (past TRIM_DONE) for two periods");

        close_case();
    endtask

    // holds the clock for five more periods, high from the next rising edge or low from the next falling one
    task automatic stop_clock(input bit high);
        if (high) begin
            mid_low();
            pause_high = 5;
        end else begin
            #QUARTER;
            pause_low = 5;
        end
    endtask

    task automatic clock_case(input bit high);
        open_case(high ? "clock_stopped_high" : "clock_stopped_low");

        prepare(centre(6), 6);
        release_trim();
        after_edge(1);
        stop_clock(high);
        conclude(centre(6), 6, 1, high ? "high five more periods at edge 2" : "low five more periods after edge 1");

        prepare(centre(27), 27);
        release_trim();
        after_edge(4);
        stop_clock(high);
        conclude(centre(27), 27, 1, high ? "high five more periods at edge 5" : "low five more periods after edge 4");

        close_case();
    endtask

    task automatic ready_case();
        open_case("ready_falls");

        prepare(centre(18), 18);
        release_trim();
        after_edge(5);
        #QUARTER;
        ready_allowed = 0;
        repeat (2) @(posedge trim_clk);
        mid_low();
        ready_allowed = 1;
        conclude(centre(18), 18, 1, "low from 10 us after edge 5 for two periods");

        prepare(centre(3), 3);
        release_trim();
        after_edge(7);
        mid_low();
        ready_allowed = 0;
        #(QUARTER / 2);
        ready_allowed = 1;
        conclude(centre(3), 3, 1, "low for 5 us from 30 us after edge 7");

        close_case();
    endtask

    initial begin
        #1;
        trim_mode = 0;
        pd = 0;
        ready_allowed = 1;
        trim = 0;
        #(QUARTER);

        for (int value = 0; value < 32; value++)
            code_case(value);
        reach_cases();
        offset_case("offset_positive", 1.5e-3, 15);
        offset_case("offset_negative", -1.5e-3, 13);
        trim_mode_case();
        pd_case();
        clock_case(1);
        clock_case(0);
        ready_case();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
