// IKAT reset control testbench

`timescale 1ns / 1ps

module ikat_ctrl_tb;

    localparam int HALF_PERIOD = 10;
    localparam int RELEASE_EDGE = 66;
    localparam int LAST_EDGE = RELEASE_EDGE + 4;

    // Main instance, CLK stopped at power-up
    logic clk, test_mode, test_sel, por_n, cmp_raw, cmp_io_raw;
    wire  rst_n, force_en, cmp_out;
    bit   clk_run = 1'b0;

    ikat_ctrl dut (
        .clk(clk), .test_mode(test_mode), .test_sel(test_sel), .por_n(por_n), .cmp_raw(cmp_raw),
        .cmp_io_raw(cmp_io_raw), .rst_n(rst_n), .force_en(force_en), .cmp_out(cmp_out)
    );

    always begin
        #HALF_PERIOD;
        if (clk_run) clk = ~clk;
    end

    // Second instance for the reset test, CLK running from time zero
    logic clk_b = 1'b0;
    logic test_mode_b, test_sel_b, por_n_b, cmp_raw_b, cmp_io_raw_b;
    wire  rst_n_b, force_en_b, cmp_out_b;

    ikat_ctrl dut_b (
        .clk(clk_b), .test_mode(test_mode_b), .test_sel(test_sel_b), .por_n(por_n_b), .cmp_raw(cmp_raw_b),
        .cmp_io_raw(cmp_io_raw_b), .rst_n(rst_n_b), .force_en(force_en_b), .cmp_out(cmp_out_b)
    );

    always #HALF_PERIOD clk_b = ~clk_b;

    // Tallies
    int    failures = 0;
    int    unknown_outputs = 0;
    int    case_count = 0;
    int    case_failures = 0;
    string case_name = "none";
    string missed = "";

    bit  known = 1'b0;
    bit  known_b = 1'b0;
    bit  hold_low = 1'b0;
    bit  hold_high = 1'b0;
    bit  hold_idle = 1'b0;
    time rise_time = 0;
    real last_edge = 0.0;

    task automatic fail(string message);
        failures++;
        case_failures++;
        $display("  FAIL %s at %0t ns: %s", case_name, $time, message);
    endtask

    task automatic expect_level(string what, logic actual, logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", what, actual, expected));
    endtask

    // Icarus 13 returns 1 from $isunknown on a concatenation, so a reduction XOR stands in for it.
    function automatic bit has_unknown(logic [2:0] outputs);
        return (^outputs) === 1'bx;
    endfunction

    task automatic note_unknown(string which, logic [2:0] outputs);
        unknown_outputs++;
        $display("  UNKNOWN %s at %0t ns: %s rst_n, force_en, cmp_out are %b", case_name, $time, which,
                 outputs);
    endtask

    task automatic begin_case(string name, string description);
        case_name = name;
        case_failures = 0;
        case_count++;
        $display("case %s: %s", name, description);
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            $display("case %s: pass", case_name);
        end else begin
            $display("case %s: MISS with %0d failed checks", case_name, case_failures);
            missed = {missed, " ", case_name};
        end
    endtask

    // Unknown outputs once reset has been asserted
    always @(rst_n, force_en, cmp_out)
        if (known && has_unknown({rst_n, force_en, cmp_out}))
            note_unknown("dut", {rst_n, force_en, cmp_out});

    always @(rst_n_b, force_en_b, cmp_out_b)
        if (known_b && has_unknown({rst_n_b, force_en_b, cmp_out_b}))
            note_unknown("dut_b", {rst_n_b, force_en_b, cmp_out_b});

    // Reset glitches and release time
    always @(rst_n) begin
        if (hold_low && rst_n !== 1'b0) fail($sformatf("rst_n left low, now %b", rst_n));
        if (hold_high && rst_n !== 1'b1) fail($sformatf("rst_n glitched, now %b", rst_n));
        if (rst_n === 1'b1) rise_time = $time;
    end

    // force_en and cmp_out held low while TEST_MODE glitches
    always @(force_en, cmp_out)
        if (hold_idle && (force_en !== 1'b0 || cmp_out !== 1'b0))
            fail($sformatf("force_en, cmp_out left low, now %b, %b", force_en, cmp_out));

    always @(posedge clk) last_edge = $realtime;

    task automatic require_known();
        known = 1'b1;
        if (has_unknown({rst_n, force_en, cmp_out})) note_unknown("dut", {rst_n, force_en, cmp_out});
    endtask

    task automatic after_edge(int offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
    endtask

    // The channel that test_sel puts on cmp_out in test mode
    function automatic logic selected();
        return test_sel ? cmp_io_raw : cmp_raw;
    endfunction

    // Raise TEST_MODE 7 ns after an edge. Test mode takes effect on the second edge after it, and
    // until then rst_n keeps its level rst_before and force_en and cmp_out stay low.
    task automatic enter_test_mode(logic rst_before);
        after_edge(7);
        test_mode = 1'b1;
        #1 expect_level("force_en 1 ns after TEST_MODE rises", force_en, 1'b0);
        expect_level("cmp_out 1 ns after TEST_MODE rises", cmp_out, 1'b0);
        expect_level("rst_n 1 ns after TEST_MODE rises", rst_n, rst_before);
        after_edge(1);
        expect_level("force_en after the first edge with TEST_MODE high", force_en, 1'b0);
        expect_level("cmp_out after the first edge with TEST_MODE high", cmp_out, 1'b0);
        expect_level("rst_n after the first edge with TEST_MODE high", rst_n, rst_before);
        after_edge(1);
        expect_level("force_en after the second edge", force_en, 1'b1);
        expect_level("rst_n after the second edge", rst_n, 1'b1);
        expect_level("cmp_out after the second edge", cmp_out, selected());
    endtask

    // Check rst_n after each edge, counting from first_edge, up to a few edges past the release
    task automatic expect_release(int first_edge);
        int  number;
        int  released_on;
        time edge_time;
        released_on = 0;
        for (number = first_edge; number <= LAST_EDGE; number++) begin
            @(posedge clk);
            edge_time = $time;
            #1;
            expect_level($sformatf("rst_n after edge %0d", number), rst_n, number >= RELEASE_EDGE);
            if (released_on == 0 && rst_n === 1'b1) begin
                released_on = number;
                if (rise_time != edge_time)
                    fail($sformatf("rst_n rose at %0t ns, not on edge %0d at %0t ns", rise_time, number, edge_time));
            end
        end
        if (released_on == 0) $display("  rst_n still low on edge %0d", LAST_EDGE);
        else $display("  rst_n released on edge %0d", released_on);
    endtask

    // Brown-out of three clocks, por_n rising offset ns after an edge
    task automatic brown_out(int offset);
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n 1 ns after por_n falls", rst_n, 1'b0);
        clocks(3);
        #(offset);
        por_n = 1'b1;
        cmp_raw = 1'b1;
    endtask

    task automatic power_up_clock_stopped();
        begin_case("power_up_clock_stopped", "inputs unknown, por_n low then high with CLK stopped, then CLK starts");

        // Settle CLK and TEST_MODE low, then assert por_n
        #50 clk = 1'b0;
        #50 test_mode = 1'b0;
        #100 por_n = 1'b0;
        #1 require_known();
        expect_level("rst_n in reset", rst_n, 1'b0);
        expect_level("force_en in reset", force_en, 1'b0);
        expect_level("cmp_out with cmp_raw, cmp_io_raw and test_sel unknown", cmp_out, 1'b0);
        hold_low = 1'b1;

        // Raise por_n with no clock, both channels good and test_sel low
        #1000 por_n = 1'b1;
        cmp_raw = 1'b1;
        cmp_io_raw = 1'b1;
        test_sel = 1'b0;
        $display("  por_n high at %0t ns, CLK stopped", $time);
        #2000 expect_level("rst_n 2 us after por_n rises, CLK stopped", rst_n, 1'b0);
        expect_level("cmp_out outside test mode", cmp_out, 1'b0);
        hold_low = 1'b0;

        // Start CLK
        $display("  CLK starts at %0t ns", $time);
        clk_run = 1'b1;
        expect_release(1);
        end_case();
    endtask

    task automatic reset_known();
        int number;
        begin_case("reset_known", "second instance, inputs unknown with CLK running, then reset, test_sel and cmp_io_raw left unknown");

        // Assert reset from unknown inputs
        repeat (3) @(posedge clk_b);
        #5 test_mode_b = 1'b0;
        por_n_b = 1'b0;
        #1 known_b = 1'b1;
        if (has_unknown({rst_n_b, force_en_b, cmp_out_b}))
            note_unknown("dut_b", {rst_n_b, force_en_b, cmp_out_b});
        expect_level("rst_n in reset", rst_n_b, 1'b0);
        expect_level("force_en in reset", force_en_b, 1'b0);
        expect_level("cmp_out with cmp_raw, cmp_io_raw and test_sel unknown", cmp_out_b, 1'b0);

        for (number = 1; number <= 20; number++) begin
            @(posedge clk_b);
            #1 expect_level($sformatf("rst_n on edge %0d of reset", number), rst_n_b, 1'b0);
        end

        // Release, cmp_raw still low
        $display("  por_n rises");
        #6 por_n_b = 1'b1;
        cmp_raw_b = 1'b0;
        for (number = 1; number <= LAST_EDGE; number++) begin
            @(posedge clk_b);
            #1 expect_level($sformatf("rst_n after edge %0d", number), rst_n_b, number >= RELEASE_EDGE);
        end
        end_case();
    endtask

    task automatic stretch_from(int offset);
        $display("  por_n rises %0d ns after an edge", offset);
        brown_out(offset);
        expect_release(1);
    endtask

    task automatic stretch_exact();
        begin_case("stretch_exact", "rst_n rises on the 66th edge after por_n rises");
        stretch_from(1);
        stretch_from(10);
        stretch_from(19);
        end_case();
    endtask

    // Pulse por_n low between two edges
    task automatic pulse(int width);
        $display("  por_n low for %0d ns", width);
        after_edge(3);
        por_n = 1'b0;
        #(width);
        expect_level("rst_n at the end of the pulse", rst_n, 1'b0);
        por_n = 1'b1;
        #1 expect_level("rst_n 1 ns after the pulse", rst_n, 1'b0);
    endtask

    task automatic short_pulse();
        begin_case("short_pulse", "por_n pulse shorter than a clock, with no edge inside it");
        pulse(5);
        expect_release(1);
        pulse(1);
        expect_release(1);
        end_case();
    endtask

    task automatic brownout_in_stretch();
        begin_case("brownout_in_stretch", "por_n falls during the stretch and the count starts again");

        // Drop por_n for three clocks after edge 30
        $display("  brown-out of three clocks after edge 30");
        brown_out(7);
        clocks(30);
        #5 por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n during the brown-out", rst_n, 1'b0);
        clocks(3);
        #7 por_n = 1'b1;
        cmp_raw = 1'b1;
        expect_release(1);

        // Pulse por_n just before the release
        $display("  por_n low for 5 ns after edge 65");
        brown_out(7);
        clocks(64);
        pulse(5);
        expect_release(1);
        end_case();
    endtask

    task automatic testmode_entry_exit();
        int step;
        begin_case("testmode_entry_exit", "FORCE swept in test mode, raised before TEST_MODE falls");
        expect_level("rst_n before entry", rst_n, 1'b1);
        hold_high = 1'b1;

        // Enter test mode, which takes two edges
        enter_test_mode(1'b1);
        expect_level("cmp_out on entry", cmp_out, 1'b1);

        // Sweep FORCE across the threshold
        $display("  FORCE swept across the threshold");
        for (step = 0; step < 8; step++) begin
            after_edge(4);
            cmp_raw = step[0];
            por_n = step[0];
            #1 expect_level($sformatf("cmp_out in test mode, step %0d", step), cmp_out, cmp_raw);
            expect_level("force_en in test mode", force_en, 1'b1);
            clocks(4);
        end

        // Raise FORCE, then end test mode
        $display("  FORCE raised, then TEST_MODE falls");
        after_edge(4);
        cmp_raw = 1'b1;
        por_n = 1'b1;
        clocks(2);
        #7 test_mode = 1'b0;
        #1 expect_level("force_en on exit", force_en, 1'b0);
        expect_level("cmp_out on exit", cmp_out, 1'b0);

        // Toggle cmp_raw outside test mode
        for (step = 0; step < 4; step++) begin
            after_edge(6);
            cmp_raw = ~cmp_raw;
            #1 expect_level("cmp_out outside test mode", cmp_out, 1'b0);
        end
        cmp_raw = 1'b1;
        clocks(100);
        #1 expect_level("rst_n 100 clocks after exit", rst_n, 1'b1);
        hold_high = 1'b0;
        end_case();
    endtask

    task automatic testmode_trip();
        int number;
        begin_case("testmode_trip", "por_n low in test mode neither resets nor clears the count");

        // Hold FORCE below the threshold for 100 clocks
        $display("  FORCE below the threshold for 100 clocks");
        expect_level("rst_n before entry", rst_n, 1'b1);
        hold_high = 1'b1;
        enter_test_mode(1'b1);
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("cmp_out below the threshold", cmp_out, 1'b0);
        clocks(100);
        #1 expect_level("rst_n after 100 clocks of trip", rst_n, 1'b1);

        // Raise FORCE, then end test mode
        after_edge(5);
        por_n = 1'b1;
        cmp_raw = 1'b1;
        #1 expect_level("cmp_out with FORCE raised", cmp_out, 1'b1);
        #2 test_mode = 1'b0;
        #1 expect_level("cmp_out after exit", cmp_out, 1'b0);
        clocks(100);
        #1 expect_level("rst_n 100 clocks after exit", rst_n, 1'b1);
        hold_high = 1'b0;

        // Trip in test mode during a stretch, whose count must run on
        $display("  TEST_MODE rises after edge 18 of a stretch, test mode from edge 20 to 40, trip from edge 25 to 35");
        brown_out(7);
        for (number = 1; number <= 17; number++) begin
            @(posedge clk);
            #1 expect_level($sformatf("rst_n after edge %0d", number), rst_n, 1'b0);
        end
        enter_test_mode(1'b0);
        clocks(5);
        #5 por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n on a trip in test mode", rst_n, 1'b1);
        clocks(10);
        #5 por_n = 1'b1;
        cmp_raw = 1'b1;
        clocks(5);
        #5 test_mode = 1'b0;
        #1 expect_level("rst_n on exit before edge 66", rst_n, 1'b0);
        expect_release(41);
        end_case();
    endtask

    task automatic brownout_after_testmode();
        begin_case("brownout_after_testmode", "rail falls right after TEST_MODE falls, or is low when it falls");

        // Drop por_n 5 ns after the exit
        $display("  por_n falls 5 ns after exit");
        enter_test_mode(1'b1);
        clocks(3);
        #3 test_mode = 1'b0;
        #1 expect_level("rst_n on exit", rst_n, 1'b1);
        #4 por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n 1 ns after por_n falls", rst_n, 1'b0);
        clocks(10);
        #7 por_n = 1'b1;
        cmp_raw = 1'b1;
        expect_release(1);

        // End test mode with the rail low
        $display("  por_n low when TEST_MODE falls");
        enter_test_mode(1'b1);
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        clocks(10);
        #3 test_mode = 1'b0;
        #1 expect_level("rst_n 1 ns after exit", rst_n, 1'b0);
        expect_level("force_en after exit", force_en, 1'b0);
        clocks(10);
        #7 por_n = 1'b1;
        cmp_raw = 1'b1;
        expect_release(1);
        end_case();
    endtask

    // A 1 ns TEST_MODE pulse from start ns after an edge, with straddle telling whether the next
    // edge must fall inside it
    task automatic test_mode_pulse(real start, bit straddle);
        real pulse_rise;
        bit  spans_edge;
        @(posedge clk);
        #(start);
        pulse_rise = $realtime;
        test_mode = 1'b1;
        #1 test_mode = 1'b0;
        spans_edge = last_edge > pulse_rise;
        if (spans_edge) $display("  TEST_MODE high for 1 ns from %0.1f ns, across the CLK edge at %0.1f ns", pulse_rise,
                                 last_edge);
        else $display("  TEST_MODE high for 1 ns from %0.1f ns, between CLK edges", pulse_rise);
        if (spans_edge != straddle) fail("the pulse does not lie where the case puts it");
        #1 expect_level("rst_n 1 ns after the pulse", rst_n, 1'b0);
        expect_level("force_en 1 ns after the pulse", force_en, 1'b0);
    endtask

    task automatic testmode_glitch();
        begin_case("testmode_glitch", "1 ns TEST_MODE pulses in reset and in the stretch, between and across CLK edges, and a brown-out inside a TEST_MODE pulse across one edge");
        hold_idle = 1'b1;

        // Pulses with por_n low
        $display("  por_n low, two pulses");
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n 1 ns after por_n falls", rst_n, 1'b0);
        hold_low = 1'b1;
        clocks(2);
        test_mode_pulse(7.0, 1'b0);
        clocks(2);
        test_mode_pulse(19.5, 1'b1);
        clocks(2);
        #7 hold_low = 1'b0;
        por_n = 1'b1;
        cmp_raw = 1'b1;

        // Pulses after edges 10 and 30 of the stretch, which must still end on edge 66
        $display("  por_n high, pulses after edges 10 and 30 of the stretch");
        hold_low = 1'b1;
        fork
            expect_release(1);
            begin
                clocks(9);
                test_mode_pulse(7.0, 1'b0);
                clocks(19);
                test_mode_pulse(19.5, 1'b1);
                clocks(33);
                hold_low = 1'b0;
            end
        join

        // por_n falls after the first edge of a TEST_MODE pulse, before test mode begins, so it resets at once
        $display("  TEST_MODE high across one edge, por_n falling after that edge");
        after_edge(7);
        test_mode = 1'b1;
        after_edge(3);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        #1 expect_level("rst_n 1 ns after por_n falls", rst_n, 1'b0);
        #4 test_mode = 1'b0;
        #1 expect_level("rst_n 1 ns after TEST_MODE falls", rst_n, 1'b0);
        hold_low = 1'b1;
        clocks(3);
        #7 hold_low = 1'b0;
        por_n = 1'b1;
        cmp_raw = 1'b1;
        expect_release(1);
        hold_idle = 1'b0;
        end_case();
    endtask

    task automatic testmode_comparator_leads();
        time cmp_rise;
        time por_rise;
        begin_case("testmode_comparator_leads", "FORCE raised in test mode, cmp_raw rising 1 us before por_n, TEST_MODE lowered after or before por_n rises");

        // Lower TEST_MODE 63 ns after por_n rises
        $display("  FORCE raised in test mode, TEST_MODE falls after por_n rises");
        hold_high = 1'b1;
        enter_test_mode(1'b1);
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        clocks(10);
        after_edge(5);
        cmp_raw = 1'b1;
        cmp_rise = $time;
        #1 expect_level("cmp_out with cmp_raw high", cmp_out, 1'b1);
        clocks(50);
        #5 por_n = 1'b1;
        por_rise = $time;
        clocks(3);
        #8 test_mode = 1'b0;
        $display("  cmp_raw rises at %0t ns, por_n at %0t ns, TEST_MODE falls at %0t ns", cmp_rise, por_rise, $time);
        #1 $display("  rst_n %b 1 ns after TEST_MODE falls", rst_n);
        expect_level("rst_n 1 ns after exit", rst_n, 1'b1);
        expect_level("force_en 1 ns after exit", force_en, 1'b0);
        clocks(100);
        #1 $display("  rst_n %b 100 clocks after exit", rst_n);
        expect_level("rst_n 100 clocks after exit", rst_n, 1'b1);
        hold_high = 1'b0;

        // Lower TEST_MODE about 500 ns after cmp_raw rises and 500 ns before por_n rises
        $display("  FORCE raised in test mode, TEST_MODE falls before por_n rises");
        enter_test_mode(1'b1);
        after_edge(5);
        por_n = 1'b0;
        cmp_raw = 1'b0;
        clocks(10);
        after_edge(5);
        cmp_raw = 1'b1;
        cmp_rise = $time;
        #1 expect_level("cmp_out with cmp_raw high", cmp_out, 1'b1);
        clocks(25);
        #3 test_mode = 1'b0;
        $display("  cmp_raw rises at %0t ns, TEST_MODE falls at %0t ns with por_n low", cmp_rise, $time);
        #1 $display("  rst_n %b 1 ns after TEST_MODE falls", rst_n);
        expect_level("rst_n 1 ns after exit", rst_n, 1'b0);
        expect_level("force_en 1 ns after exit", force_en, 1'b0);
        expect_level("cmp_out 1 ns after exit", cmp_out, 1'b0);
        hold_low = 1'b1;
        clocks(25);
        #5 hold_low = 1'b0;
        por_n = 1'b1;
        $display("  por_n rises at %0t ns, %0t ns after cmp_raw", $time, $time - cmp_rise);
        expect_release(1);
        end_case();
    endtask

    task automatic testmode_select();
        int sel;
        int levels;
        begin_case("testmode_select", "CMP_OUT shows cmp_raw with test_sel low and cmp_io_raw with it high, in test mode only");
        hold_high = 1'b1;

        // Outside test mode. cmp_out's gate is checked here, not por_n's, so por_n stays high.
        $display("  outside test mode, test_sel low and high");
        for (sel = 0; sel < 2; sel++)
            for (levels = 0; levels < 4; levels++) begin
                after_edge(4);
                test_sel = sel[0];
                cmp_raw = levels[1];
                cmp_io_raw = levels[0];
                #1 expect_level($sformatf("cmp_out outside test mode, test_sel %0d, cmp_raw %0d, cmp_io_raw %0d",
                                          sel, levels[1], levels[0]), cmp_out, 1'b0);
            end

        // In test mode, por_n low while either channel reads low
        $display("  in test mode, test_sel low and high");
        test_sel = 1'b1;
        cmp_raw = 1'b1;
        cmp_io_raw = 1'b1;
        enter_test_mode(1'b1);
        for (sel = 0; sel < 2; sel++)
            for (levels = 0; levels < 4; levels++) begin
                after_edge(4);
                test_sel = sel[0];
                cmp_raw = levels[1];
                cmp_io_raw = levels[0];
                por_n = levels[1] & levels[0];
                #1 expect_level($sformatf("cmp_out in test mode, test_sel %0d, cmp_raw %0d, cmp_io_raw %0d",
                                          sel, levels[1], levels[0]), cmp_out, sel ? levels[0] : levels[1]);
                expect_level("force_en in test mode", force_en, 1'b1);
                clocks(2);
            end

        // Both channels good, then exit with test_sel high
        after_edge(4);
        cmp_raw = 1'b1;
        cmp_io_raw = 1'b1;
        por_n = 1'b1;
        clocks(2);
        #7 test_mode = 1'b0;
        #1 expect_level("cmp_out on exit, test_sel high", cmp_out, 1'b0);
        for (levels = 0; levels < 4; levels++) begin
            after_edge(4);
            cmp_raw = levels[1];
            cmp_io_raw = levels[0];
            #1 expect_level($sformatf("cmp_out after exit, test_sel 1, cmp_raw %0d, cmp_io_raw %0d",
                                      levels[1], levels[0]), cmp_out, 1'b0);
        end
        cmp_raw = 1'b1;
        cmp_io_raw = 1'b1;
        test_sel = 1'b0;
        clocks(10);
        #1 expect_level("rst_n 10 clocks after exit", rst_n, 1'b1);
        hold_high = 1'b0;
        end_case();
    endtask

    task automatic testmode_vddio_exit();
        begin_case("testmode_vddio_exit", "VDDIO reading with test_sel high, TEST_MODE lowered after cmp_io_raw and por_n are high");
        hold_high = 1'b1;
        test_sel = 1'b1;
        enter_test_mode(1'b1);

        // The VDDIO channel reads low, then high, with por_n following it 1 us later
        after_edge(5);
        cmp_io_raw = 1'b0;
        por_n = 1'b0;
        #1 expect_level("cmp_out with cmp_io_raw low", cmp_out, 1'b0);
        clocks(20);
        after_edge(5);
        cmp_io_raw = 1'b1;
        #1 expect_level("cmp_out with cmp_io_raw high", cmp_out, 1'b1);
        clocks(50);
        #5 por_n = 1'b1;
        clocks(2);
        #3 test_mode = 1'b0;
        #1 $display("  TEST_MODE falls with cmp_io_raw and por_n high: rst_n %b, force_en %b, cmp_out %b 1 ns later",
                    rst_n, force_en, cmp_out);
        expect_level("rst_n on exit", rst_n, 1'b1);
        expect_level("force_en on exit", force_en, 1'b0);
        expect_level("cmp_out on exit", cmp_out, 1'b0);
        clocks(100);
        #1 expect_level("rst_n 100 clocks after exit", rst_n, 1'b1);
        test_sel = 1'b0;
        hold_high = 1'b0;
        end_case();
    endtask

    // Stop a bench that hangs
    initial begin
        #1ms;
        $fatal(1, "ikat_ctrl bench: no end after 1 ms of simulated time");
    end

    initial begin
        $timeformat(-9, 0, "", 0);
        $display("ikat_ctrl bench: CLK period %0d ns, release expected on edge %0d", 2 * HALF_PERIOD, RELEASE_EDGE);
        power_up_clock_stopped();
        reset_known();
        stretch_exact();
        short_pulse();
        brownout_in_stretch();
        testmode_entry_exit();
        testmode_trip();
        brownout_after_testmode();
        testmode_glitch();
        testmode_comparator_leads();
        testmode_select();
        testmode_vddio_exit();

        if (missed == "") $display("cases run: %0d, missed: none", case_count);
        else $display("cases run: %0d, missed:%s", case_count, missed);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
