// Self-test sequencer for d_cosim

`timescale 1ns / 1ps

// d_cosim maps the first node of each SPICE vector onto the most significant bit
module selftest_cosim (
    input  logic [2:0]  digital_in,
    output logic [11:0] digital_out
);

    logic       hit;
    logic       test_en;
    logic       test_clk;
    logic       inj_small;
    logic       inj_big;
    logic       st_done;
    logic       st_pass;
    logic [3:0] hits_big;
    logic [3:0] hits_small;

    assign {hit, test_en, test_clk} = digital_in;
    assign digital_out = {inj_small, inj_big, st_done, st_pass, hits_big, hits_small};

    selftest_seq sequencer (
        .clk        (test_clk),
        .test_en    (test_en),
        .hit        (hit),
        .inj_small  (inj_small),
        .inj_big    (inj_big),
        .st_done    (st_done),
        .st_pass    (st_pass),
        .hits_big   (hits_big),
        .hits_small (hits_small)
    );

endmodule
