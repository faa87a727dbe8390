// Self-test sequencer

`timescale 1ns / 1ps

module selftest_seq (
    input  logic       clk,
    input  logic       test_en,
    input  logic       hit,
    output logic       inj_small,
    output logic       inj_big,
    output logic       st_done,
    output logic       st_pass,
    output logic [3:0] hits_big,
    output logic [3:0] hits_small
);

    // Sequence points, in clocks after reset release
    localparam int SETTLE      = 32;
    localparam int HALF_STEP   = 16;
    localparam int STEPS       = 10;
    localparam int BIG_START   = SETTLE;
    localparam int SMALL_START = BIG_START + STEPS * 2 * HALF_STEP;
    localparam int TEST_END    = SMALL_START + STEPS * 2 * HALF_STEP;

    // Clocks from a change of hit to its detected edge
    localparam int SYNC_DELAY = 2;

    localparam logic [3:0] COUNT_FULL = 4'd15;
    localparam logic [3:0] BIG_EXPECTED = 4'd10;

    logic [1:0] enable_sync;
    logic       running;
    logic [9:0] count;
    logic [9:0] count_next;
    logic [9:0] arrival;
    logic [2:0] hit_sync;
    logic       hit_rise;
    logic       counting;
    logic       in_big_phase;
    logic       in_small_phase;

    // Synchronise the release of reset
    // test_en low clears every flip-flop at once, so the injection plates drop
    // even with the clock stopped. Its rise passes through two flip-flops, and
    // the sequence starts on the second clock edge after it.
    always_ff @(posedge clk or negedge test_en) begin
        if (!test_en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    // Count clocks up to the end of the test
    assign count_next = (count == 10'(TEST_END)) ? count : count + 10'd1;

    always_ff @(posedge clk or negedge running) begin
        if (!running)
            count <= '0;
        else
            count <= count_next;
    end

    // Drive the injection steps
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            inj_big   <= 1'b0;
            inj_small <= 1'b0;
        end else begin
            inj_big   <= (count_next >= 10'(BIG_START)) && (count_next < 10'(SMALL_START))
                         && (((count_next - 10'(BIG_START)) % 10'(2 * HALF_STEP)) < 10'(HALF_STEP));
            inj_small <= (count_next >= 10'(SMALL_START)) && (count_next < 10'(TEST_END))
                         && (((count_next - 10'(SMALL_START)) % 10'(2 * HALF_STEP)) < 10'(HALF_STEP));
        end
    end

    // Synchronise hit and find its rising edge
    always_ff @(posedge clk or negedge running) begin
        if (!running)
            hit_sync <= '0;
        else
            hit_sync <= {hit_sync[1:0], hit};
    end

    assign hit_rise = hit_sync[1] && !hit_sync[2];

    // Find the phase in which the edge arrived
    // arrival wraps round in the first two clocks, which puts it in neither phase.
    // Counting stops one clock before the end so that st_pass sees the final
    // counts, which drops hits that arrive in the last three clocks of the test.
    // Those clocks are in the low half of the last small step, where the channel
    // must stay quiet anyway.
    assign arrival        = count - 10'(SYNC_DELAY);
    assign counting       = count < 10'(TEST_END - 1);
    assign in_big_phase   = (arrival >= 10'(BIG_START)) && (arrival < 10'(SMALL_START));
    assign in_small_phase = (arrival >= 10'(SMALL_START)) && (arrival < 10'(TEST_END));

    // Count hits, saturating
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            hits_big   <= '0;
            hits_small <= '0;
        end else if (hit_rise && counting) begin
            if (in_big_phase && hits_big != COUNT_FULL)
                hits_big <= hits_big + 4'd1;
            if (in_small_phase && hits_small != COUNT_FULL)
                hits_small <= hits_small + 4'd1;
        end
    end

    // Report the result
    always_ff @(posedge clk or negedge running) begin
        if (!running) begin
            st_done <= 1'b0;
            st_pass <= 1'b0;
        end else if (count_next == 10'(TEST_END)) begin
            st_done <= 1'b1;
            st_pass <= (hits_big == BIG_EXPECTED) && (hits_small == 4'd0);
        end
    end

endmodule
