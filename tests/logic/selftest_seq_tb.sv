// Self-test sequencer testbench

`timescale 1ns / 1ps

module selftest_seq_tb;

    localparam time CLOCK_PERIOD = 1000ns;
    localparam int  STEPS        = 10;
    localparam int  STEP_CLOCKS  = 32;
    localparam int  HIGH_CLOCKS  = 16;

    // Clock edges after test_en rises: two to release reset, then the sequence
    localparam int FIRST_BIG_RISE   = 2 + 32;
    localparam int FIRST_SMALL_RISE = FIRST_BIG_RISE + STEPS * STEP_CLOCKS;
    localparam int DONE_EDGE        = 2 + 672;

    typedef enum {CLEAN, FIRES_ON_SMALL, MISSES_ONE, FIRES_TWICE} channel_kind;

    logic       clk = 1'b0;
    logic       test_en = 1'b0;
    logic       hit = 1'b0;
    logic       inj_small;
    logic       inj_big;
    logic       st_done;
    logic       st_pass;
    logic [3:0] hits_big;
    logic [3:0] hits_small;

    channel_kind channel = CLEAN;
    time         hit_delay = 730ns;
    time         hit_width = 2300ns;
    int          missed_step = 4;
    int          big_step;

    int failures = 0;
    int unknown_outputs = 0;
    bit watch_unknown = 1'b0;

    // Injection edges, by plate (0 large, 1 small)
    localparam int MAX_EDGES = 32;
    int edges;
    int rise_count[2];
    int fall_count[2];
    int rise_edge[2][MAX_EDGES];
    int fall_edge[2][MAX_EDGES];
    int done_edge;

    selftest_seq dut (
        .clk        (clk),
        .test_en    (test_en),
        .hit        (hit),
        .inj_small  (inj_small),
        .inj_big    (inj_big),
        .st_done    (st_done),
        .st_pass    (st_pass),
        .hits_big   (hits_big),
        .hits_small (hits_small)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Channel model
    task automatic fire_hit();
        #(hit_delay) hit = 1'b1;
        #(hit_width) hit = 1'b0;
        if (channel == FIRES_TWICE) begin
            #(2 * hit_width) hit = 1'b1;
            #(hit_width) hit = 1'b0;
        end
    endtask

    always @(posedge inj_big) begin
        big_step++;
        if (!(channel == MISSES_ONE && big_step == missed_step))
            fire_hit();
    end

    always @(posedge inj_small) begin
        if (channel == FIRES_ON_SMALL || channel == FIRES_TWICE)
            fire_hit();
    end

    // Record edge times in clocks after test_en rises
    task automatic record(bit plate, bit rising);
        if (rising) begin
            if (rise_count[plate] < MAX_EDGES)
                rise_edge[plate][rise_count[plate]] = edges;
            rise_count[plate]++;
        end else begin
            if (fall_count[plate] < MAX_EDGES)
                fall_edge[plate][fall_count[plate]] = edges;
            fall_count[plate]++;
        end
    endtask

    always @(posedge test_en) begin
        edges = 0;
        big_step = 0;
        done_edge = -1;
        rise_count = '{0, 0};
        fall_count = '{0, 0};
    end

    always @(posedge clk) edges++;
    always @(posedge inj_big) record(1'b0, 1'b1);
    always @(negedge inj_big) record(1'b0, 1'b0);
    always @(posedge inj_small) record(1'b1, 1'b1);
    always @(negedge inj_small) record(1'b1, 1'b0);
    always @(posedge st_done) done_edge = edges;

    // Count unknown output bits
    function automatic int unknown_bits();
        logic [11:0] outputs;
        int count;
        outputs = {inj_small, inj_big, st_done, st_pass, hits_big, hits_small};
        count = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                count++;
        return count;
    endfunction

    // Report a failed check
    task automatic check(bit ok, string what);
        if (!ok) begin
            failures++;
            $display("  FAIL %s", what);
        end
    endtask

    // Check that reset cleared every output
    task automatic check_cleared(string when);
        int unknown;
        unknown = unknown_bits();
        unknown_outputs += unknown;
        check(unknown == 0, $sformatf("%0d outputs unknown %s", unknown, when));
        check({inj_small, inj_big, st_done, st_pass, hits_big, hits_small} === 12'd0,
              $sformatf("outputs not cleared %s", when));
    endtask

    // Watch for unknown outputs once the first reset is done
    always @(posedge clk) begin
        if (watch_unknown && unknown_bits() != 0) begin
            failures++;
            $display("  FAIL outputs unknown at %0t", $time);
        end
    end

    // Check the timing of one plate's steps
    task automatic check_steps(bit plate, int first_rise);
        string name;
        name = plate ? "small" : "large";
        check(rise_count[plate] == STEPS && fall_count[plate] == STEPS,
              $sformatf("%s steps: %0d rises, %0d falls", name, rise_count[plate], fall_count[plate]));
        for (int i = 0; i < STEPS && i < rise_count[plate] && i < fall_count[plate]; i++) begin
            check(rise_edge[plate][i] == first_rise + i * STEP_CLOCKS,
                  $sformatf("%s step %0d rises at clock %0d", name, i + 1, rise_edge[plate][i]));
            check(fall_edge[plate][i] == rise_edge[plate][i] + HIGH_CLOCKS,
                  $sformatf("%s step %0d falls at clock %0d", name, i + 1, fall_edge[plate][i]));
        end
    endtask

    // Pulse hit once, across the clock edge that ends count at_count
    task automatic extra_hit(int at_count);
        repeat (at_count + 2) @(posedge clk);
        #600ns hit = 1'b1;
        #600ns hit = 1'b0;
    endtask

    // Run one test and compare the result
    task automatic run_test(string name, channel_kind kind, int expect_big, int expect_small,
                            bit expect_pass, int extra_hit_at = -1);
        $display("test %s: channel %s, hit %0t after the step", name, kind.name(), hit_delay);
        channel = kind;

        test_en = 1'b0;
        repeat (3) @(posedge clk);
        #1 check_cleared("in reset");

        @(negedge clk) test_en = 1'b1;
        if (extra_hit_at >= 0)
            fork
                extra_hit(extra_hit_at);
            join_none
        repeat (DONE_EDGE - 1) @(posedge clk);
        #1 check(st_done === 1'b0, "st_done high early");
        repeat (20) @(posedge clk);

        $display("  hits_big %0d, hits_small %0d, st_done %b, st_pass %b, done at clock %0d",
                 hits_big, hits_small, st_done, st_pass, done_edge);
        check(st_done === 1'b1, "st_done low at the end");
        check(done_edge == DONE_EDGE, $sformatf("st_done rose at clock %0d", done_edge));
        check(hits_big === 4'(expect_big), $sformatf("hits_big %0d, expected %0d", hits_big, expect_big));
        check(hits_small === 4'(expect_small),
              $sformatf("hits_small %0d, expected %0d", hits_small, expect_small));
        check(st_pass === expect_pass, $sformatf("st_pass %b, expected %b", st_pass, expect_pass));
        check_steps(1'b0, FIRST_BIG_RISE);
        check_steps(1'b1, FIRST_SMALL_RISE);
        check(inj_big === 1'b0 && inj_small === 1'b0, "injection high after the test");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        $display("selftest_seq testbench");

        // Check the outputs after the first reset
        repeat (3) @(posedge clk);
        #1 check_cleared("after power-up reset");
        watch_unknown = 1'b1;

        run_test("clean", CLEAN, 10, 0, 1'b1);
        run_test("small steps fire", FIRES_ON_SMALL, 10, 10, 1'b0);
        missed_step = 4;
        run_test("one large step missed", MISSES_ONE, 9, 0, 1'b0);
        run_test("two hits a step", FIRES_TWICE, 15, 15, 1'b0);

        hit_delay = 960ns;
        run_test("late hits", CLEAN, 10, 0, 1'b1);
        hit_delay = 300ns;
        run_test("early hits", CLEAN, 10, 0, 1'b1);
        hit_delay = 730ns;

        // Add one hit near each phase boundary
        missed_step = 1;
        run_test("hit at the end of settling", MISSES_ONE, 9, 0, 1'b0, 31);
        run_test("hit while settling", CLEAN, 10, 0, 1'b1, 12);
        run_test("hit at the end of the large phase", CLEAN, 11, 0, 1'b0, 351);
        run_test("hit at the start of the small phase", CLEAN, 10, 1, 1'b0, 352);
        run_test("hit near the end of the test", CLEAN, 10, 1, 1'b0, 668);

        // Drop test_en in a large step, between clock edges
        $display("test reset in the middle of a test");
        test_en = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk) test_en = 1'b1;
        repeat (FIRST_BIG_RISE + 5 * STEP_CLOCKS + 1) @(posedge clk);
        $display("  before reset: hits_big %0d, inj_big %b", hits_big, inj_big);
        check(hits_big === 4'd5 && inj_big === 1'b1, "test not under way before the reset");
        #250 test_en = 1'b0;
        #1 check_cleared("just after test_en fell, with no clock edge");
        repeat (5) @(posedge clk);
        #1 check_cleared("five clocks after test_en fell");
        run_test("clean after a reset", CLEAN, 10, 0, 1'b1);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "selftest_seq testbench failed");
        $display("selftest_seq testbench passed");
        $finish;
    end

endmodule
