// Trim search reset testbench

`timescale 1ns / 1ps

module reset_tb;

    localparam real CLOCK_PERIOD  = 10000.0;
    localparam real DECISION_TIME = 800.0;
    localparam real START_WIDTH   = 1000.0;
    localparam int  FLOP_BITS     = 15;

    logic       clk        = 1'b0;
    logic       test_en    = 1'b1;
    logic       start      = 1'b0;
    logic       cmp        = 1'b0;
    logic [3:0] otrim      = 4'b1010;
    logic       depositing = 1'b0;
    logic [3:0] code;
    logic       half;
    logic       strobe;
    logic       done;

    real    target;
    real    start_time;
    real    done_time;
    int     unknown_outputs;
    int     failures;
    int     checks;
    string  mode;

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

    // Run the 100 kHz tester clock
    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // Model the latched comparator
    // It decides on the strobe's rising edge and holds until the next strobe.
    // A strobe written by the sweep is not an edge the comparator would see.
    always @(posedge strobe) begin
        if (!depositing)
            cmp <= #(DECISION_TIME) (real'(code) - (half ? 0.0 : 0.5) > target);
    end

    // Record the first DONE edge after START
    always @(posedge done) begin
        if (done_time < 0.0) done_time = $realtime;
    end

    function automatic int nearest_code(real value);
        int rounded;
        rounded = $rtoi($floor(value + 0.5));
        if (rounded < 0)  rounded = 0;
        if (rounded > 15) rounded = 15;
        return rounded;
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= 20)
            $display("reset_tb: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // Count the outputs that are X or Z
    task automatic check_known(string where);
        int previous;
        previous = unknown_outputs;
        checks++;
        if ($isunknown(code))   unknown_outputs++;
        if ($isunknown(half))   unknown_outputs++;
        if ($isunknown(strobe)) unknown_outputs++;
        if ($isunknown(done))   unknown_outputs++;
        if (unknown_outputs != previous)
            $display("reset_tb: %s: unknown output (code %b half %b strobe %b done %b)",
                     where, code, half, strobe, done);
    endtask

    // Pulse START and wait for the search to end
    task automatic search(real new_target, int max_cycles, int min_cycles, string label,
                          bit verbose);
        int  expected;
        real cycles;

        target     = new_target;
        expected   = nearest_code(new_target);
        done_time  = -1.0;
        start_time = $realtime;
        start      = 1'b1;

        #5;
        if (done !== 1'b0) fail({label, ": DONE not low 5 ns after START"});
        #(START_WIDTH - 5.0);
        start = 1'b0;

        while (done_time < 0.0 && $realtime - start_time < max_cycles * CLOCK_PERIOD)
            #100;
        #100;

        cycles = (done_time - start_time) / CLOCK_PERIOD;
        if (done_time < 0.0) begin
            fail($sformatf("%s: no DONE within %0d cycles of START", label, max_cycles));
        end else begin
            if (cycles < min_cycles)
                fail($sformatf("%s: DONE high %0.2f cycles after START", label, cycles));
            if (code !== 4'(expected))
                fail($sformatf("%s: code %b, expected %0d", label, code, expected));
            if (verbose)
                $display("reset_tb: %s: target %0.2f, code %0d (expected %0d), DONE after %0.2f cycles",
                         label, new_target, code, expected, cycles);
        end
        check_known({label, ", after the search"});
    endtask

    // Write one power-up state into every flop of the design
    // The list must follow the flops of rtl/trim_ctrl.sv.
    task automatic deposit(int bits);
        depositing = 1'b1;
        {dut.state, dut.result, dut.compare, dut.finished, dut.start_flag, dut.start_sync,
         dut.strobe} = FLOP_BITS'(bits);
        #1 depositing = 1'b0;
        cmp = bits[3];
    endtask

    initial begin
        real start_ns;
        real targets[6];

        unknown_outputs = 0;
        failures        = 0;
        checks          = 0;
        done_time       = -1.0;
        target          = 9.7;
        if (!$value$plusargs("mode=%s", mode)) mode = "reset";
        if (!$value$plusargs("start_ns=%f", start_ns)) start_ns = 1000.0;
        if (!$value$plusargs("target=%f", target)) target = 9.7;

        if (mode == "reset") begin
            // Hold TEST_EN low as the reset
            $display("reset_tb: case reset, TEST_EN low from time 0");
            test_en = 1'b0;
            #(2.3 * CLOCK_PERIOD);
            check_known("in reset");
            if (code !== otrim) fail("code does not follow OTRIM in normal mode");
            if (half !== 1'b1 || strobe !== 1'b0 || done !== 1'b0)
                fail("half, strobe or DONE wrong in normal mode");
            otrim = 4'b0101;
            #10;
            if (code !== 4'b0101) fail("code does not follow a new OTRIM");

            // Enter test mode and search
            test_en = 1'b1;
            #(3.0 * CLOCK_PERIOD);
            check_known("test mode, idle");
            targets[0] = 9.7;
            targets[1] = -1.0;
            targets[2] = 20.0;
            targets[3] = 0.3;
            targets[4] = 14.6;
            targets[5] = 5.2;
            foreach (targets[i]) begin
                @(negedge clk);
                #(START_WIDTH);
                search(targets[i], 12, 8, $sformatf("search %0d", i + 1), 1'b1);
            end

            // Leave test mode
            test_en = 1'b0;
            #10;
            check_known("back in reset");
            if (code !== 4'b0101 || done !== 1'b0) fail("reset after a search is incomplete");
        end else if (mode == "powerup") begin
            // Keep TEST_EN high from power-up with the flops unset
            $display("reset_tb: case power-up, TEST_EN high from time 0, START at %0.1f us",
                     start_ns / 1000.0);
            #1;
            $display("reset_tb: outputs at power-up: code %b, half %b, strobe %b, DONE %b",
                     code, half, strobe, done);
            repeat ($rtoi(start_ns / 100.0)) #100;
            search(target, 16, 7, "power-up search", 1'b1);
        end else if (mode == "sweep") begin
            // Start from every flop state, with START at three points of the clock cycle
            $display("reset_tb: case sweep, %0d flop states with TEST_EN high", 1 << FLOP_BITS);

            // Check that the unused state codes fall back to idle without START
            for (int unused = 9; unused < 16; unused++) begin
                @(negedge clk);
                #100;
                deposit((unused << 11) | (6 << 7));
                repeat (4) begin
                    @(negedge clk);
                    #100;
                    if (half !== 1'b1 || strobe !== 1'b0 || code !== 4'b0110)
                        fail($sformatf("state code %0d did not fall back to idle", unused));
                end
            end
            $display("reset_tb: unused state codes checked, %0d failed so far", failures);

            for (int timing = 0; timing < 3; timing++) begin
                for (int bits = 0; bits < (1 << FLOP_BITS); bits++) begin
                    @(negedge clk);
                    #100;
                    deposit(bits);
                    if (timing == 1) #3800;
                    if (timing == 2) begin
                        @(posedge clk);
                        #10;
                    end
                    search((bits % 37) * 0.45 - 0.8, 16, 7,
                           $sformatf("state %0d, timing %0d", bits, timing), 1'b0);
                end
                $display("reset_tb: sweep with START timing %0d finished, %0d failed so far",
                         timing, failures);
            end
        end else begin
            fail({"unknown mode ", mode});
        end

        $display("reset_tb result: %0d checks, %0d unknown, %0d failed", checks, unknown_outputs,
                 failures);
        $finish(0);
    end

endmodule
