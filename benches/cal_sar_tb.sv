// Calibration search testbench
`timescale 1ns / 1ps

module cal_sar_tb;

    import cal_sar_analog_pkg::*;

    localparam real PERIOD_NS = 100.0;
    localparam int DONE_CYCLES = 34;
    localparam int WAIT_CYCLES = 60;
    localparam int HOLD_CYCLES = 10;
    localparam int MANUAL_CYCLES = 40;
    localparam int WATCHDOG_CYCLES = 100000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       manual = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic       en = 1'b1;
    logic       mode = 1'b0;
    logic       clock_on = 1'b1;
    logic       cmp;
    logic [4:0] code;
    logic       dh;
    logic       done;
    logic       cal_err;
    logic [7:0] outputs;

    // Reset points in cycles after the release, and trial codes of the near-edge cases
    localparam logic [59:0] CUTS = {6'd40, 6'd34, 6'd33, 6'd32, 6'd20, 6'd9, 6'd8, 6'd3, 6'd2, 6'd1};
    localparam logic [34:0] TRIALS = {5'd1, 5'd21, 5'd30, 5'd12, 5'd24, 5'd8, 5'd16};

    int    failures = 0;
    int    searches = 0;
    int    longest = 0;
    int    edges = 0;
    int    start_edge;
    string step;

    cal_sar dut (
        .clk,
        .rst_n,
        .manual,
        .cmp,
        .code_in,
        .en,
        .mode,
        .code,
        .dh,
        .done,
        .cal_err
    );

    cal_sar_analog analog (
        .code,
        .dh,
        .en,
        .mode,
        .cmp
    );

    assign outputs = {code, dh, done, cal_err};

    // The clock stops low while clock_on is low
    always #(PERIOD_NS / 2) clk = clock_on ? !clk : 1'b0;

    always @(posedge clk) edges++;

    // Stop a run that hangs, without a result line
    initial begin
        #(PERIOD_NS * WATCHDOG_CYCLES);
        $fatal(1, "cal_sar_tb: no result after %0d clock cycles", WATCHDOG_CYCLES);
    end

    // Count and print a failure
    task fail(input string message);
        failures++;
        $display("FAIL %s: %s (at %0d ns)", step, message, $time);
    endtask

    task check_value(input string name, input logic [4:0] seen, input logic [4:0] want);
        if (seen !== want) fail($sformatf("%s expected %0d, seen %0d", name, want, seen));
    endtask

    task check_known;
        // Test a named vector, because Icarus reports any concatenation as unknown
        if ($isunknown(outputs))
            fail($sformatf("outputs unknown, CODE %b DH %b DONE %b CAL_ERR %b", code, dh, done, cal_err));
    endtask

    task check_outputs_low(input string when);
        if (outputs !== 8'd0)
            fail($sformatf("every output low %s expected, seen CODE %0d DH %b DONE %b CAL_ERR %b",
                           when, code, dh, done, cal_err));
    endtask

    // Code that the search must find, the largest whose current does not exceed the target
    function automatic int expected_code(input real target);
        for (int candidate = 31; candidate > 0; candidate--)
            if (candidate < target) return candidate;
        return 0;
    endfunction

    // Assert reset between clock edges and release it after some cycles
    task reset_pulse(input int hold_cycles);
        rst_n = 1'b0;
        #1;
        check_outputs_low("at once after reset");
        repeat (hold_cycles) begin
            @(negedge clk);
            check_outputs_low("during reset");
        end
        #13 rst_n = 1'b1;
        start_edge = edges;
    endtask

    // Pulse reset for 20 ns with no clock edge inside
    task reset_short;
        @(negedge clk);
        #10 rst_n = 1'b0;
        #1 check_outputs_low("at once after a short reset");
        #19 rst_n = 1'b1;
        start_edge = edges;
    endtask

    // Raise MANUAL between edges and check that CODE_IN is taken on the third edge
    task manual_on(input logic [4:0] value);
        logic [1:0] flags;

        code_in = value;
        @(negedge clk);
        #7 manual = 1'b1;
        flags = {dh, done};
        repeat (2) @(negedge clk);
        if ({dh, done} !== flags)
            fail($sformatf("DH %b DONE %b kept until MANUAL has passed its synchroniser expected, seen DH %b DONE %b",
                           flags[1], flags[0], dh, done));
        @(negedge clk);
        check_value("CODE in manual mode", code, value);
        check_value("DH in manual mode", dh, 1'b1);
        check_value("DONE in manual mode", done, 1'b0);
        check_value("CAL_ERR in manual mode", cal_err, 1'b0);
    endtask

    // Hold MANUAL for longer than a search, following CODE_IN
    task manual_hold(input logic [4:0] value);
        code_in = value;
        repeat (MANUAL_CYCLES) begin
            @(negedge clk);
            check_known;
            if (outputs !== {value, 3'b100})
                fail($sformatf("CODE %0d DH 1 DONE 0 CAL_ERR 0 in manual mode expected, seen CODE %0d DH %b DONE %b CAL_ERR %b",
                               value, code, dh, done, cal_err));
        end
    endtask

    task manual_off;
        #7 manual = 1'b0;
        start_edge = edges;
    endtask

    // Wait for DONE from start_edge and check the start, the code, the flags and the hold
    // The first trial must be set on the third edge after the release, once the two
    // synchroniser flops have passed it, and the outputs must not move before.
    task finish_search(input int low, input int high);
        int cycles;
        logic [7:0] held;

        held = outputs;
        while (done !== 1'b1 && edges - start_edge < WAIT_CYCLES) begin
            @(negedge clk);
            check_known;
            if (edges - start_edge < 3 && outputs !== held)
                fail($sformatf("outputs held for two edges after the release expected, seen CODE %0d DH %b after %0d",
                               code, dh, edges - start_edge));
            if (edges - start_edge == 3 && outputs !== 8'b10000_000)
                fail($sformatf("first trial CODE 16 DH 0 on the third edge expected, seen CODE %0d DH %b DONE %b",
                               code, dh, done));
            if (done !== 1'b1 && cal_err !== 1'b0) fail("CAL_ERR high before DONE");
        end
        searches++;
        cycles = edges - start_edge;

        if (done !== 1'b1) begin
            fail($sformatf("DONE expected within %0d cycles, not seen after %0d", DONE_CYCLES, cycles));
        end else begin
            if (cycles > longest) longest = cycles;
            if (cycles > DONE_CYCLES)
                fail($sformatf("DONE expected within %0d cycles, seen after %0d", DONE_CYCLES, cycles));

            if (code < low || code > high) begin
                if (low == high) fail($sformatf("CODE expected %0d, seen %0d", low, code));
                else fail($sformatf("CODE expected %0d or %0d, seen %0d", low, high, code));
            end
            check_value("DH after the search", dh, 1'b1);
            check_value("CAL_ERR after the search", cal_err, code == 5'd0 || code == 5'd31);

            held = outputs;
            repeat (HOLD_CYCLES) begin
                @(negedge clk);
                if (outputs !== held)
                    fail($sformatf("CODE %0d DH %b DONE %b CAL_ERR %b held expected, seen CODE %0d DH %b DONE %b CAL_ERR %b",
                                   held[7:3], held[2], held[1], held[0], code, dh, done, cal_err));
            end
        end
    endtask

    // Search for a target from a reset
    task search_target(input real target, input mode_t mode, input int want);
        if (mode == NORMAL) step = $sformatf("target %0.2f", target);
        else step = $sformatf("target %0.2f with %s", target, mode.name());
        analog.configure(target, mode);
        reset_pulse(3);
        finish_search(want, want);
    endtask

    // Sleep for some cycles between edges, with every output held, then wake
    task sleep(input int cycles);
        logic [7:0] held;

        @(negedge clk);
        #7 en = 1'b0;
        held = outputs;
        repeat (cycles) begin
            @(negedge clk);
            if (outputs !== held)
                fail($sformatf("CODE %0d DH %b DONE %b CAL_ERR %b held asleep expected, seen CODE %0d DH %b DONE %b CAL_ERR %b",
                               held[7:3], held[2], held[1], held[0], code, dh, done, cal_err));
        end
        #7 en = 1'b1;
        start_edge = edges;
    endtask

    // Change MODE between edges and expect the held code of that mode within four edges, with
    // DONE never low
    task load_mode(input logic new_mode, input int want);
        @(negedge clk);
        #7 mode = new_mode;
        start_edge = edges;
        while (edges - start_edge < 4) begin
            @(negedge clk);
            if (done !== 1'b1) fail($sformatf("DONE held high across a change to a searched mode, seen %b", done));
        end
        check_value("CODE loaded for the mode", code, want);
        check_value("DH with a loaded code", dh, 1'b1);
        repeat (WAIT_CYCLES) begin
            @(negedge clk);
            if (code !== want || done !== 1'b1)
                fail($sformatf("CODE %0d with DONE held after a load expected, seen CODE %0d DONE %b", want, code, done));
        end
    endtask

    // After a change that starts a search (a first entry into a mode, or a wake across one), DONE
    // must fall within six edges and rise with the searched code within DONE_CYCLES more
    task search_after_change(input int want);
        int cycles;

        while (done !== 1'b0 && edges - start_edge < 6) @(negedge clk);
        if (done !== 1'b0) fail("DONE low within six edges of the change expected");
        while (done !== 1'b1 && edges - start_edge < WAIT_CYCLES) begin
            @(negedge clk);
            check_known;
        end
        searches++;
        cycles = edges - start_edge;
        if (cycles > longest) longest = cycles;
        if (done !== 1'b1 || cycles > DONE_CYCLES + 2)
            fail($sformatf("DONE expected within %0d cycles of the change, seen %b after %0d", DONE_CYCLES + 2, done, cycles));
        check_value("CODE after the search", code, want);
        check_value("DH after the search", dh, 1'b1);
    endtask

    task first_entry(input logic new_mode, input int want);
        @(negedge clk);
        #7 mode = new_mode;
        start_edge = edges;
        search_after_change(want);
    endtask

    task report(input string finished);
        $display("cal_sar_tb: %s, %0d searches, %0d failures so far", finished, searches, failures);
    endtask

    initial begin
        real target;
        int  neighbour;
        int  trial_code;

        // Run every target, half a step apart, from below code 0 to above code 31
        for (int index = 0; index < 64; index++) begin
            target = 0.5 * index - 0.25;
            search_target(target, NORMAL, expected_code(target));
        end
        report("64 targets");

        // Lose the reference or hold the comparator high
        search_target(15.75, IREF_MISSING, 31);
        search_target(15.75, CMP_STUCK_HIGH, 0);
        report("CMP stuck low and stuck high");

        // Reset in mid-search and in hold, then search a new target
        for (int index = 0; index < 10; index++) begin
            step = $sformatf("reset %0d cycles after release", CUTS[6 * index +: 6]);
            analog.configure(13.25, NORMAL);
            reset_pulse(2);
            repeat (CUTS[6 * index +: 6]) @(negedge clk);
            #21;
            analog.configure(26.75, NORMAL);
            reset_pulse(2);
            finish_search(26, 26);
        end

        step = "short reset in mid-search";
        analog.configure(6.75, NORMAL);
        reset_pulse(2);
        repeat (17) @(negedge clk);
        analog.configure(17.25, NORMAL);
        reset_short;
        finish_search(17, 17);
        report("reset in mid-search and in hold");

        // Raise MANUAL in mid-search, change CODE_IN, then drop it
        step = "MANUAL raised in mid-search";
        analog.configure(9.25, NORMAL);
        reset_pulse(3);
        repeat (12) @(negedge clk);
        manual_on(5'd19);
        manual_hold(5'd6);
        manual_off;
        finish_search(9, 9);

        // Raise MANUAL in hold after a search that ended with CAL_ERR
        step = "MANUAL raised in hold";
        search_target(31.25, NORMAL, 31);
        step = "MANUAL raised in hold";
        manual_on(5'd3);
        manual_hold(5'd3);
        analog.configure(22.75, NORMAL);
        manual_off;
        finish_search(22, 22);

        // Hold MANUAL high through reset and its release
        step = "MANUAL high at reset release";
        analog.configure(4.25, NORMAL);
        manual = 1'b1;
        code_in = 5'd27;
        reset_pulse(3);
        repeat (6) @(negedge clk);
        check_value("CODE in manual mode", code, 5'd27);
        check_value("DH in manual mode", dh, 1'b1);
        manual_hold(5'd27);
        manual_off;
        finish_search(4, 4);
        report("MANUAL in mid-search, in hold and at reset release");

        // Let CMP change near the edge on which the first synchroniser flop samples
        // The flop samples 400 ns after the trial code is set, so the slow decision lands within
        // a few hundred ps of that edge. Either neighbour is a right result, but the RTL must take
        // a decision just before the edge and miss one just after it. A decision taken late
        // means that a synchroniser flop is missing.
        for (int trial = 0; trial < 7; trial++) begin
            for (int offset_ps = -300; offset_ps <= 300; offset_ps += 150) begin
                for (int side = -1; side <= 1; side += 2) begin
                    trial_code = TRIALS[5 * trial +: 5];
                    target = trial_code + 0.05 * side;
                    neighbour = expected_code(target);
                    analog.near_ns = 400.0 + offset_ps / 1000.0;
                    step = $sformatf("target %0.2f, decision %0d ps from the sampling edge", target, offset_ps);
                    analog.configure(target, NORMAL);
                    reset_pulse(3);
                    if (offset_ps == 0) begin
                        finish_search(trial_code - 1, trial_code);
                    end else begin
                        if (offset_ps > 0) neighbour = 2 * trial_code - 1 - neighbour;
                        finish_search(neighbour, neighbour);
                    end
                end
            end
        end
        analog.near_ns = analog.settle_ns;
        report("CMP changing near the sampling edge");

        // EN falling in mid-search: the outputs hold asleep, and DONE rises only after a whole new
        // search from the MSB
        for (int cut = 2; cut <= 26; cut += 6) begin
            step = $sformatf("EN low %0d cycles after release", cut);
            analog.configure(13.25, NORMAL);
            reset_pulse(3);
            repeat (cut) @(negedge clk);
            sleep(12);
            finish_search(13, 13);
        end

        // EN low in hold keeps the code and DONE
        step = "EN low in hold";
        sleep(20);
        repeat (WAIT_CYCLES) begin
            @(negedge clk);
            if (code !== 5'd13 || done !== 1'b1)
                fail($sformatf("CODE 13 with DONE kept over a sleep expected, seen CODE %0d DONE %b", code, done));
        end
        report("EN in mid-search and in hold");

        // First and later entries into each mode
        step = "first entry into the full mode";
        analog.configure(20.75, NORMAL);
        analog.configure_low(8.25);
        mode = 1'b0;
        reset_pulse(3);
        finish_search(20, 20);
        step = "first entry into the low-power mode";
        first_entry(1'b1, 8);
        step = "later entry into the full mode";
        load_mode(1'b0, 20);
        step = "later entry into the low-power mode";
        load_mode(1'b1, 8);
        step = "low-power mode at reset release";
        analog.configure_low(11.25);
        reset_pulse(3);
        finish_search(11, 11);
        step = "first entry into the full mode after a low-power start";
        first_entry(1'b0, 20);

        // EN low across a change of MODE: a searched mode loads its code on the wake, an unsearched
        // one is searched
        step = "EN low across a change to a searched mode";
        @(negedge clk);
        #7 en = 1'b0;
        repeat (5) @(negedge clk);
        mode = 1'b1;
        repeat (5) @(negedge clk);
        #7 en = 1'b1;
        repeat (6) @(negedge clk);
        check_value("CODE loaded on the wake", code, 5'd11);
        check_value("DONE after the wake", done, 1'b1);
        step = "EN low across a first entry";
        analog.configure(26.75, NORMAL);
        analog.configure_low(5.25);
        mode = 1'b0;
        reset_pulse(3);
        finish_search(26, 26);
        @(negedge clk);
        #7 en = 1'b0;
        repeat (5) @(negedge clk);
        mode = 1'b1;
        repeat (5) @(negedge clk);
        #7 en = 1'b1;
        start_edge = edges;
        search_after_change(5);
        report("first and later entries into each mode");

        // Stop the clock in the cycle in which EN falls, in mid-search; the search starts again
        // from the MSB once EN is high and the clock runs
        step = "clock stopped as EN falls in mid-search";
        analog.configure(17.25, NORMAL);
        mode = 1'b0;
        reset_pulse(3);
        repeat (14) @(negedge clk);
        #7 clock_on = 1'b0;
        #5 en = 1'b0;
        #2000 en = 1'b1;
        #2000 clock_on = 1'b1;
        start_edge = edges;
        finish_search(17, 17);
        step = "clock stopped as EN falls in hold";
        #7 clock_on = 1'b0;
        #5 en = 1'b0;
        #3000 en = 1'b1;
        #3000 clock_on = 1'b1;
        repeat (WAIT_CYCLES) begin
            @(negedge clk);
            if (code !== 5'd17 || done !== 1'b1)
                fail($sformatf("CODE 17 with DONE kept over a stopped clock expected, seen CODE %0d DONE %b", code, done));
        end
        report("clock stopped as EN falls");

        $display("cal_sar_tb: %0d searches, longest %0d cycles from release to DONE", searches, longest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
