// Trim search controller

module trim_ctrl (
    input  logic       clk,
    input  logic       test_en,
    input  logic       start,
    input  logic       cmp,
    input  logic [3:0] otrim,
    output logic [3:0] code,
    output logic       half,
    output logic       strobe,
    output logic       done
);

    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        SET3     = 4'd1,
        COMPARE3 = 4'd2,
        SET2     = 4'd3,
        COMPARE2 = 4'd4,
        SET1     = 4'd5,
        COMPARE1 = 4'd6,
        SET0     = 4'd7,
        COMPARE0 = 4'd8
    } state_t;

    // Keep this encoding through synthesis, so that every unused code still
    // decodes to IDLE after a power-up with TEST_EN high.
    (* fsm_encoding = "none" *)
    state_t     state;
    state_t     state_next;
    logic [3:0] result;
    logic [3:0] result_next;
    logic [3:0] decided;
    logic       compare;
    logic       compare_next;
    logic       finished;
    logic       finished_next;
    logic       start_flag;
    logic       start_clear;
    logic [2:0] start_sync;
    logic       launch;

    // Catch the START edge
    // The flag is cleared by the second synchroniser stage, so it stays set for
    // at least one clock edge however short the START pulse is.
    assign start_clear = ~test_en | start_sync[1];

    always_ff @(posedge start or posedge start_clear) begin
        if (start_clear) start_flag <= 1'b0;
        else             start_flag <= 1'b1;
    end

    // Synchronise into the clock domain
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) start_sync <= 3'b000;
        else          start_sync <= {start_sync[1:0], start_flag};
    end

    // Launch a search
    // The clear can be high at power-up and swallow a START edge. Any state
    // other than the one a launch leaves behind therefore launches again while
    // the request is still in the synchroniser. A strobe left high at power-up
    // also relaunches, because the comparator would miss its rising edge.
    assign launch = start_sync[1]
                  & ~(start_sync[2] & (state == SET3) & (result == 4'b1000)
                      & ~compare & ~strobe);

    // Step the search
    always_comb begin
        state_next    = IDLE;
        decided       = 4'b0000;
        finished_next = 1'b0;

        case (state)
            IDLE: begin
                state_next    = IDLE;
                finished_next = finished;
            end
            SET3:     state_next = COMPARE3;
            COMPARE3: begin
                state_next = SET2;
                decided    = 4'b1000;
            end
            SET2:     state_next = COMPARE2;
            COMPARE2: begin
                state_next = SET1;
                decided    = 4'b0100;
            end
            SET1:     state_next = COMPARE1;
            COMPARE1: begin
                state_next = SET0;
                decided    = 4'b0010;
            end
            SET0:     state_next = COMPARE0;
            COMPARE0: begin
                state_next    = IDLE;
                decided       = 4'b0001;
                finished_next = 1'b1;
            end
            default:  state_next = IDLE;
        endcase

        // Clear the trial bit if the tap is above VTEST, then try the next bit
        result_next = (result & ~(decided & {4{cmp}})) | (decided >> 1);

        if (launch) begin
            state_next    = SET3;
            result_next   = 4'b1000;
            finished_next = 1'b0;
        end
    end

    // Select the half-step tap in every compare cycle
    always_comb begin
        case (state_next)
            COMPARE3, COMPARE2, COMPARE1, COMPARE0: compare_next = 1'b1;
            default:                                compare_next = 1'b0;
        endcase
    end

    // Register the search state
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en) begin
            state    <= IDLE;
            result   <= 4'b0000;
            compare  <= 1'b0;
            finished <= 1'b0;
        end else begin
            state    <= state_next;
            result   <= result_next;
            compare  <= compare_next;
            finished <= finished_next;
        end
    end

    // Strobe the comparator mid-cycle
    // The falling edge gives the tap half a period to settle before the
    // decision, and the rising edge that ends the cycle samples cmp.
    always_ff @(negedge clk or negedge test_en) begin
        if (!test_en) strobe <= 1'b0;
        else          strobe <= compare;
    end

    // Drive the outputs
    assign half = ~compare;
    assign code = test_en ? result : otrim;
    assign done = finished & ~start_flag & ~start_sync[1];

endmodule
