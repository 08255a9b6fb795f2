// Trim search logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_PERIOD = 10000.0;
    localparam real START_WIDTH  = 1000.0;
    localparam real LONG_START   = 50000.0;
    localparam real TEMP_C       = 27.0;
    localparam real VDD          = 1.8;
    localparam int  TC_CODE      = 4;
    localparam int  MAX_CYCLES   = 16;

    logic       clk     = 1'b0;
    logic       test_en = 1'b1;
    logic       start   = 1'b0;
    logic [3:0] otrim   = 4'b0110;
    logic [2:0] tctrim  = 3'(TC_CODE);
    real        vtest   = 0.6;
    real        temp_c  = TEMP_C;
    real        vdd     = VDD;

    logic [3:0] code;
    logic       half;
    logic       strobe;
    logic       done;
    logic       cmp;
    real        vref;

    // Reference copy of the model, read for its taps alone
    logic [3:0] reference_code = 4'd0;
    logic       reference_half = 1'b0;
    logic       reference_strobe = 1'b0;
    logic       reference_cmp;
    real        reference_vref;

    real tap   [16];
    real level [16];

    real offsets [3] = '{-2e-3, 0.0, 2e-3};
    real targets [$];

    string part;
    int  failures = 0;
    int  checks   = 0;
    int  searches = 0;

    int  trials [$];
    int  strobe_count = 0;
    real done_time = -1.0;

    trim_ctrl dut (
        .clk     (clk),
        .test_en (test_en),
        .start   (start),
        .cmp     (cmp),
        .otrim   (otrim),
        .code    (code),
        .half    (half),
        .strobe  (strobe),
        .done    (done)
    );

    keiro_vref_model macro (
        .temp_c  (temp_c),
        .vdd     (vdd),
        .code    (code),
        .half    (half),
        .tctrim  (tctrim),
        .vtest   (vtest),
        .test_en (test_en),
        .strobe  (strobe),
        .vref    (vref),
        .cmp     (cmp)
    );

    keiro_vref_model reference (
        .temp_c  (temp_c),
        .vdd     (vdd),
        .code    (reference_code),
        .half    (reference_half),
        .tctrim  (tctrim),
        .vtest   (vtest),
        .test_en (1'b0),
        .strobe  (reference_strobe),
        .vref    (reference_vref),
        .cmp     (reference_cmp)
    );

    // Run the 100 kHz tester clock
    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Log every strobe with the trial code it compares
    // The comparator must see the tap half a step below the trial code and a
    // search still under way.
    always @(posedge strobe) begin
        strobe_count++;
        trials.push_back(int'(code));
        check(half === 1'b0, $sformatf("half low at the strobe of trial code %0d", code),
              $sformatf("half %b", half));
        check(done === 1'b0, $sformatf("DONE low at the strobe of trial code %0d", code),
              $sformatf("DONE %b", done));
    end

    // Record the first DONE edge after START
    always @(posedge done) begin
        if (done_time < 0.0) done_time = $realtime;
    end

    task automatic fail(string expected, string seen);
        failures++;
        $display("logic_tb: FAIL at %0.3f us: expected %s, saw %s", $realtime / 1000.0,
                 expected, seen);
    endtask

    task automatic check(bit ok, string expected, string seen);
        checks++;
        if (!ok) fail(expected, seen);
    endtask

    // Read the model's taps at every code
    task automatic read_taps();
        for (int c = 0; c < 16; c++) begin
            reference_code = 4'(c);
            reference_half = 1'b0;
            #1;
            tap[c] = reference_vref;
            reference_half = 1'b1;
            #1;
            level[c] = reference_vref;
        end
        for (int c = 0; c < 16; c++) begin
            check(tap[c] < level[c], $sformatf("code %0d tap below its level", c),
                  $sformatf("%0.4f mV against %0.4f mV", tap[c] * 1e3, level[c] * 1e3));
            if (c < 15)
                check(level[c] < tap[c + 1], $sformatf("code %0d level below the next tap", c),
                      $sformatf("%0.4f mV against %0.4f mV", level[c] * 1e3, tap[c + 1] * 1e3));
        end
        $display("logic_tb: %s: taps read at %0.0f C, %0.2f V, TC code %0d: code 0 at %0.3f mV, code 15 at %0.3f mV, step %0.3f mV",
                 part, TEMP_C, VDD, TC_CODE, level[0] * 1e3, level[15] * 1e3,
                 (level[15] - level[0]) / 15.0 * 1e3);
    endtask

    // Search the model's taps bit by bit, as the comparator decides
    task automatic expect_search(real target, real offset, output int result,
                                 output logic [0:3][3:0] order);
        int trial;
        result = 0;
        for (int bit_index = 3; bit_index >= 0; bit_index--) begin
            trial = result | (1 << bit_index);
            order[3 - bit_index] = trial;
            if (!(tap[trial] > target + offset)) result = trial;
        end
    endtask

    task automatic pulse_start(real width);
        start = 1'b1;
        #5;
        check(done === 1'b0, "DONE low 5 ns after START", $sformatf("DONE %b", done));
        #(width - 5.0);
        start = 1'b0;
    endtask

    // Wait for DONE, then check the code, the strobes and the held result
    // After a restart the old search can strobe up to twice more before the
    // new one launches, so only the last four strobes are its own.
    task automatic finish_search(real start_time, int expected, logic [0:3][3:0] order,
                                 bit restarted, string label);
        int  first;
        int  seen;
        logic [3:0] final_code;

        while (done_time < 0.0 && $realtime - start_time < MAX_CYCLES * CLOCK_PERIOD)
            #100;
        if (done_time < 0.0) begin
            fail($sformatf("%s: DONE within %0d cycles of START", label, MAX_CYCLES), "none");
            return;
        end
        #100;

        check(code === 4'(expected), $sformatf("%s: code %0d", label, expected),
              $sformatf("code %0d (%b)", code, code));
        check(half === 1'b1, $sformatf("%s: half high after the search", label),
              $sformatf("half %b", half));
        if (restarted)
            check(trials.size() >= 4 && trials.size() <= 6,
                  $sformatf("%s: 4 to 6 strobes after the second START", label),
                  $sformatf("%0d strobes", trials.size()));
        else
            check(trials.size() == 4, $sformatf("%s: 4 strobes", label),
                  $sformatf("%0d strobes", trials.size()));
        first = trials.size() - 4;
        for (int k = 0; k < 4; k++) begin
            seen = (first + k >= 0) ? trials[first + k] : -1;
            check(seen == int'(order[k]),
                  $sformatf("%s: strobe %0d on trial code %0d", label, k + 1, order[k]),
                  $sformatf("trial code %0d", seen));
        end

        // Hold the result for two more cycles
        final_code = code;
        seen = strobe_count;
        #(2.0 * CLOCK_PERIOD);
        check(done === 1'b1 && code === final_code && strobe_count == seen,
              $sformatf("%s: DONE, code %0d and no strobe held for two cycles", label, final_code),
              $sformatf("DONE %b, code %0d, %0d more strobes", done, code, strobe_count - seen));
        searches++;
    endtask

    // Wait for a number of strobes since the log was cleared
    task automatic wait_strobes(int count, string label);
        int steps;
        steps = 0;
        while (trials.size() < count && steps < MAX_CYCLES * 100) begin
            #100;
            steps++;
        end
        check(trials.size() >= count, $sformatf("%s: %0d strobes within %0d cycles", label, count,
                                                MAX_CYCLES),
              $sformatf("%0d strobes", trials.size()));
    endtask

    // Start a search at a given point of the clock cycle and check it
    task automatic search(real target, real offset, real phase, real width, string label);
        int  expected;
        logic [0:3][3:0] order;
        real start_time;

        vtest = target;
        expect_search(target, offset, expected, order);
        @(posedge clk);
        #(phase);
        trials.delete();
        done_time  = -1.0;
        start_time = $realtime;
        pulse_start(width);
        finish_search(start_time, expected, order, 1'b0, label);
    endtask

    // Search every listed target at one comparator offset
    // Icarus 13 crashes on a queue passed as a task argument, so the list is
    // held in the module.
    task automatic search_targets(real offset, int index, string label);
        macro.set_part(0.0, 0.0, offset);
        foreach (targets[k])
            search(targets[k], offset, 1300.0 + 700.0 * ((index + k) % 12), START_WIDTH,
                   $sformatf("%s, VTEST %0.4f mV, offset %0.0f mV", label, targets[k] * 1e3,
                             offset * 1e3));
        macro.set_part(0.0, 0.0, 0.0);
    endtask

    // Start during a search, after a given number of strobes
    task automatic restart(real first_target, real second_target, int after_strobes,
                           real delay, string label);
        int  expected;
        logic [0:3][3:0] order;
        int  earlier;
        real start_time;

        vtest = first_target;
        @(posedge clk);
        #(2300.0);
        trials.delete();
        done_time = -1.0;
        pulse_start(START_WIDTH);
        wait_strobes(after_strobes, label);
        #(delay);

        vtest = second_target;
        expect_search(second_target, 0.0, expected, order);
        earlier = trials.size();
        trials.delete();
        done_time  = -1.0;
        start_time = $realtime;
        pulse_start(START_WIDTH);
        finish_search(start_time, expected, order, 1'b1, label);
        check(earlier == after_strobes,
              $sformatf("%s: START after strobe %0d of the first search", label, after_strobes),
              $sformatf("%0d strobes before START", earlier));
    endtask

    // Check normal-mode outputs against OTRIM
    task automatic check_normal(string label);
        check(code === otrim, $sformatf("%s: CODE %0d from OTRIM", label, otrim),
              $sformatf("code %b", code));
        check(done === 1'b0, $sformatf("%s: DONE low", label), $sformatf("DONE %b", done));
        check(strobe === 1'b0, $sformatf("%s: strobe low", label), $sformatf("strobe %b", strobe));
        check(half === 1'b1, $sformatf("%s: half high", label), $sformatf("half %b", half));
    endtask

    // Power up with TEST_EN high and every flop unknown
    task automatic power_up(real target);
        int  expected;
        logic [0:3][3:0] order;
        real start_time;

        $display("logic_tb: %s: power-up with TEST_EN high", part);
        #1;
        read_taps();
        #(2.3 * CLOCK_PERIOD);
        vtest = target;
        expect_search(target, 0.0, expected, order);
        trials.delete();
        done_time  = -1.0;
        start_time = $realtime;
        pulse_start(START_WIDTH);
        finish_search(start_time, expected, order, 1'b0, "power-up search");
        $display("logic_tb: %s: power-up done, %0d failures so far", part, failures);
    endtask

    // Targets at every step position and outside the window
    task automatic step_cases();
        $display("logic_tb: %s: targets at the 16 step positions, offsets -2, 0 and +2 mV", part);
        targets.delete();
        for (int c = 0; c < 16; c++) targets.push_back(level[c]);
        foreach (offsets[k]) search_targets(offsets[k], k, "step position");
        $display("logic_tb: %s: step positions done, %0d failures so far", part, failures);

        $display("logic_tb: %s: targets outside the window", part);
        foreach (offsets[k]) begin
            macro.set_part(0.0, 0.0, offsets[k]);
            search(level[0] - 20e-3, offsets[k], 2100.0 + 1000.0 * k, START_WIDTH,
                   $sformatf("20 mV below code 0, offset %0.0f mV", offsets[k] * 1e3));
            check(code === 4'd0 && done === 1'b1, "20 mV below code 0: code 0, DONE high",
                  $sformatf("code %0d, DONE %b", code, done));
            search(level[15] + 20e-3, offsets[k], 6100.0 + 1000.0 * k, START_WIDTH,
                   $sformatf("20 mV above code 15, offset %0.0f mV", offsets[k] * 1e3));
            check(code === 4'd15 && done === 1'b1, "20 mV above code 15: code 15, DONE high",
                  $sformatf("code %0d, DONE %b", code, done));
        end
        macro.set_part(0.0, 0.0, 0.0);
        search(0.0, 0.0, 3300.0, START_WIDTH, "VTEST at 0 V");
        check(code === 4'd0 && done === 1'b1, "VTEST at 0 V: code 0, DONE high",
              $sformatf("code %0d, DONE %b", code, done));
        search(VDD, 0.0, 7300.0, START_WIDTH, "VTEST at VDD");
        check(code === 4'd15 && done === 1'b1, "VTEST at VDD: code 15, DONE high",
              $sformatf("code %0d, DONE %b", code, done));
        $display("logic_tb: %s: outside the window done, %0d failures so far", part, failures);
    endtask

    // Targets either side of every decision point, as each offset moves it
    task automatic decision_cases();
        $display("logic_tb: %s: targets 0.05 mV either side of the 15 decision points, offsets -2, 0 and +2 mV",
                 part);
        foreach (offsets[k]) begin
            targets.delete();
            for (int c = 1; c < 16; c++) begin
                targets.push_back(tap[c] - offsets[k] - 0.05e-3);
                targets.push_back(tap[c] - offsets[k] + 0.05e-3);
            end
            search_targets(offsets[k], 5 * k, "decision point");
        end
        $display("logic_tb: %s: decision points done, %0d failures so far", part, failures);
    endtask

    // Short and long START pulses
    task automatic start_cases();
        $display("logic_tb: %s: START pulses of 1 us and 50 us", part);
        for (int k = 0; k < 4; k++) begin
            search(level[3 + 3 * k] - 1.1e-3, 0.0, 300.0 + 2400.0 * k, START_WIDTH,
                   $sformatf("1 us START, phase %0d", k));
            search(level[2 + 4 * k] + 1.3e-3, 0.0, 300.0 + 2400.0 * k, LONG_START,
                   $sformatf("50 us START, phase %0d", k));
        end
        $display("logic_tb: %s: START pulses done, %0d failures so far", part, failures);
    endtask

    // START again during a search
    task automatic restart_cases();
        real delays [4];
        delays = '{700.0, 3100.0, 6400.0, 2000.0};
        $display("logic_tb: %s: START during a search", part);
        for (int k = 1; k <= 4; k++)
            restart(level[2 * k], level[15 - 2 * k] + 0.7e-3, k, delays[k - 1],
                    $sformatf("restart %0.1f us after strobe %0d", delays[k - 1] / 1000.0, k));
        $display("logic_tb: %s: restarts done, %0d failures so far", part, failures);
    endtask

    // TEST_EN falling during a search
    task automatic test_en_cases();
        int earlier;

        $display("logic_tb: %s: TEST_EN falling during a search", part);
        for (int k = 1; k <= 3; k++) begin
            vtest = level[5 + k];
            @(posedge clk);
            #(2100.0);
            trials.delete();
            pulse_start(START_WIDTH);
            wait_strobes(k, $sformatf("TEST_EN falling after strobe %0d", k));
            #(1000.0 * k);
            otrim = 4'(3 * k + 1);
            test_en = 1'b0;
            #10;
            check_normal($sformatf("TEST_EN low after strobe %0d", k));
            earlier = strobe_count;
            for (int cycle = 0; cycle < 4; cycle++) begin
                #(CLOCK_PERIOD);
                otrim = otrim + 4'd5;
                #10;
                check_normal($sformatf("TEST_EN low after strobe %0d, cycle %0d", k, cycle + 1));
            end
            check(strobe_count == earlier, $sformatf("TEST_EN low after strobe %0d: no strobe", k),
                  $sformatf("%0d strobes", strobe_count - earlier));

            // Return to test mode, idle until START
            test_en = 1'b1;
            earlier = strobe_count;
            #(3.0 * CLOCK_PERIOD);
            check(strobe_count == earlier && done === 1'b0,
                  $sformatf("test mode after strobe %0d: idle without START", k),
                  $sformatf("%0d strobes, DONE %b", strobe_count - earlier, done));
            search(level[12 - k] + 0.4e-3, 0.0, 4100.0, START_WIDTH,
                   $sformatf("search after TEST_EN low at strobe %0d", k));
        end
        $display("logic_tb: %s: TEST_EN falls done, %0d failures so far", part, failures);
    endtask

    // Normal mode, CODE from OTRIM and START ignored
    task automatic normal_cases();
        int earlier;

        $display("logic_tb: %s: normal mode, every OTRIM value", part);
        test_en = 1'b0;
        earlier = strobe_count;
        for (int value = 0; value < 16; value++) begin
            @(posedge clk);
            #(1700.0);
            otrim = 4'(value);
            #10;
            check_normal($sformatf("normal mode, OTRIM %0d", value));
            pulse_start(START_WIDTH);
            #(1.5 * CLOCK_PERIOD);
            check_normal($sformatf("normal mode, OTRIM %0d, after START", value));
        end
        check(strobe_count == earlier, "normal mode: no strobe",
              $sformatf("%0d strobes", strobe_count - earlier));
        $display("logic_tb: %s: normal mode done, %0d failures so far", part, failures);
    endtask

    // Raise TEST_EN and wait 30 cycles with no START
    // A START edge seen in normal mode must not launch a search once the
    // comparator is enabled, because the comparator has not settled yet.
    task automatic rise_without_start(string label);
        int earlier;
        logic [3:0] held;

        @(posedge clk);
        #(3100.0);
        test_en = 1'b1;
        earlier = strobe_count;
        #10;
        held = code;
        check(!$isunknown(code), $sformatf("%s: CODE known after TEST_EN rises", label),
              $sformatf("code %b", code));
        for (int cycle = 0; cycle < 30; cycle++) begin
            @(posedge clk);
            #(1700.0);
            check(done === 1'b0, $sformatf("%s: DONE low in cycle %0d", label, cycle),
                  $sformatf("DONE %b", done));
            check(code === held, $sformatf("%s: CODE steady at %0d in cycle %0d", label, held, cycle),
                  $sformatf("code %b", code));
        end
        check(strobe_count == earlier, $sformatf("%s: no strobe", label),
              $sformatf("%0d strobes", strobe_count - earlier));
    endtask

    // START in normal mode, then test mode with no START
    task automatic normal_start_cases();
        $display("logic_tb: %s: power-up with TEST_EN low and START high", part);
        #1;
        read_taps();
        #(2.3 * CLOCK_PERIOD);
        check_normal("power-up with START high");
        rise_without_start("power-up with START high");
        start = 1'b0;
        $display("logic_tb: %s: power-up done, %0d failures so far", part, failures);

        $display("logic_tb: %s: START pulses while TEST_EN is low", part);
        test_en = 1'b0;
        #(2.0 * CLOCK_PERIOD);
        pulse_start(START_WIDTH);
        #(1.5 * CLOCK_PERIOD);
        pulse_start(LONG_START);
        #(0.5 * CLOCK_PERIOD);
        check_normal("after START pulses in normal mode");
        rise_without_start("START pulses in normal mode");

        $display("logic_tb: %s: START held high while TEST_EN is low", part);
        test_en = 1'b0;
        #(2.0 * CLOCK_PERIOD);
        start = 1'b1;
        #(4.0 * CLOCK_PERIOD);
        check_normal("START held high in normal mode");
        start = 1'b0;
        rise_without_start("START held high, then low, in normal mode");

        $display("logic_tb: %s: START held high across the TEST_EN rise", part);
        test_en = 1'b0;
        #(2.0 * CLOCK_PERIOD);
        start = 1'b1;
        #(2.0 * CLOCK_PERIOD);
        rise_without_start("START held high across the TEST_EN rise");
        start = 1'b0;

        // A START edge in test mode must still launch a search
        search(level[9] - 1.1e-3, 0.0, 300.0, START_WIDTH, "search after the normal-mode cases");
        $display("logic_tb: %s: normal-mode START done, %0d failures so far", part, failures);
    endtask

    // Run one part of the cases
    // The model solves its core on every change of code or half, so the cases
    // are split into two parts that can run side by side.
    initial begin
        if (!$value$plusargs("part=%s", part)) part = "all";
        if (part == "steps" || part == "all") begin
            power_up(0.6);
            step_cases();
            start_cases();
            restart_cases();
            test_en_cases();
        end
        if (part == "decisions" || part == "all") begin
            if (part != "all") power_up(0.59);
            decision_cases();
            normal_cases();
        end
        if (part == "normal") begin
            test_en = 1'b0;
            start   = 1'b1;
            normal_start_cases();
        end
        if (part != "steps" && part != "decisions" && part != "normal" && part != "all")
            fail("part steps, decisions, normal or all", part);

        $display("logic_tb result: %s: %0d searches, %0d checks, %0d failed", part, searches,
                 checks, failures);
        $finish(0);
    end

endmodule
