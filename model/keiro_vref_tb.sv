// keiro-vref model testbench

`timescale 1ns / 1ps

module keiro_vref_tb;

    localparam int  CLOCK_NS     = 10000;
    localparam int  START_NS     = 3000;
    localparam int  DONE_CYCLES  = 40;
    localparam int  GRID_MAX     = 256;

    real        temp_c  = 27.0;
    real        vdd     = 1.8;
    real        vtest   = 0.6;
    logic [2:0] tctrim  = 3'd4;
    logic [3:0] otrim   = 4'd8;
    logic       clk     = 1'b0;
    logic       test_en = 1'b0;
    logic       start   = 1'b0;

    // Direct drive of the taps, for evaluation points
    logic       direct      = 1'b0;
    logic [3:0] direct_code = 4'd0;
    logic       direct_half = 1'b1;

    logic [3:0] code;
    logic       half, strobe, done, cmp;
    wire  [3:0] tap_code = direct ? direct_code : code;
    wire        tap_half = direct ? direct_half : half;
    real        vref;

    keiro_vref_model dut (
        .temp_c(temp_c), .vdd(vdd), .code(tap_code), .half(tap_half), .tctrim(tctrim),
        .vtest(vtest), .test_en(test_en), .strobe(strobe), .vref(vref), .cmp(cmp)
    );

    trim_ctrl search (
        .clk(clk), .test_en(test_en), .start(start), .cmp(cmp), .otrim(otrim),
        .code(code), .half(half), .strobe(strobe), .done(done)
    );

    real    grid_temp [GRID_MAX];
    real    grid_vdd [GRID_MAX];
    integer grid_size;

    always #(CLOCK_NS / 2) clk = ~clk;

    // Evaluation points: temp vdd code half tctrim
    task automatic run_points(input string file);
        integer fd, count, index;
        real    t, v, c, h, tc;
        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "keiro_vref_tb: cannot open points file %s", file);
        index = 0;
        direct = 1'b1;
        forever begin
            count = $fscanf(fd, "%f %f %f %f %f\n", t, v, c, h, tc);
            if (count != 5) break;
            temp_c = t;
            vdd = v;
            direct_code = 4'(int'(c));
            direct_half = (h != 0.0);
            tctrim = 3'(int'(tc));
            #1;
            $display("point %0d %.9e", index, vref);
            index++;
        end
        $fclose(fd);
        direct = 1'b0;
    endtask

    // Trim procedure for each part, then the trimmed VREF on the grid
    task automatic run_parts(input string file, input string grid_file);
        integer fd, count, index, grid_fd, grid_count, g;
        real    vos, mirror, offset, target, t, v, tc;
        logic [3:0] found;
        bit     finished;

        // Queues of real crash vvp inside an automatic task, so the grid is a fixed array
        grid_size = 0;
        if (grid_file != "") begin
            grid_fd = $fopen(grid_file, "r");
            if (grid_fd == 0) $fatal(1, "keiro_vref_tb: cannot open grid file %s", grid_file);
            forever begin
                grid_count = $fscanf(grid_fd, "%f %f\n", t, v);
                if (grid_count != 2) break;
                if (grid_size == GRID_MAX) $fatal(1, "keiro_vref_tb: more than %0d grid points", GRID_MAX);
                grid_temp[grid_size] = t;
                grid_vdd[grid_size] = v;
                grid_size++;
            end
            $fclose(grid_fd);
        end

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "keiro_vref_tb: cannot open parts file %s", file);
        index = 0;
        forever begin
            count = $fscanf(fd, "%f %f %f %f %f %f %f\n", vos, mirror, offset, target, t, v, tc);
            if (count != 7) break;

            // Power up in normal mode with the part's conditions
            test_en = 1'b0;
            start = 1'b0;
            dut.set_part(vos, mirror, offset);
            temp_c = t;
            vdd = v;
            vtest = target;
            tctrim = 3'(int'(tc));
            #(2 * CLOCK_NS);

            // Enable test mode and start the search
            test_en = 1'b1;
            #(2 * CLOCK_NS + 1700);
            start = 1'b1;
            #(START_NS);
            start = 1'b0;

            // Wait for DONE
            finished = 1'b0;
            repeat (DONE_CYCLES) begin
                @(posedge clk);
                if (done === 1'b1 && !finished) begin
                    finished = 1'b1;
                    found = code;
                end
            end
            if (!finished || $isunknown(found)) found = 4'd0;
            $display("part %0d code %0d done %0d vref %.9e", index, found, finished, vref);

            // Hold the code in normal mode
            test_en = 1'b0;
            otrim = found;
            for (g = 0; g < grid_size; g++) begin
                temp_c = grid_temp[g];
                vdd = grid_vdd[g];
                #1;
                $display("grid %0d %0d %.9e", index, g, vref);
            end
            index++;
        end
        $fclose(fd);
        dut.set_part(0.0, 0.0, 0.0);
    endtask

    initial begin
        string points, parts, grid;
        points = "";
        parts = "";
        grid = "";
        void'($value$plusargs("points=%s", points));
        void'($value$plusargs("parts=%s", parts));
        void'($value$plusargs("grid=%s", grid));
        #10;
        if (parts != "") run_parts(parts, grid);
        if (points != "") run_points(points);
        $display("keiro_vref_tb finished");
        $finish;
    end

endmodule
