// Switching activity of the synthesized tally_fsm over the power bench's conversions, for a Liberty power estimate.

`timescale 1ns / 1ps

module tally_fsm_activity_tb;

    localparam real PERIOD = 62.5;
    localparam real FRAME = 16 * PERIOD;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        mode = 1'b0;
    logic [1:0]  reps = 2'd0;
    logic        cmp_p = 1'b0;
    logic        cmp_n = 1'b0;
    logic        sample;
    logic        cmp_clk;
    logic [10:0] dn_p;
    logic [10:0] dn_n;
    logic [15:0] row;
    logic [15:0] col;
    logic [7:0]  cofdn_p;
    logic [7:0]  cofdn_n;
    logic        tp_rst;
    logic        br_rst;
    logic [14:0] dout;
    logic        valid;

    // DUT, the netlist with its ports split into bits
    tally_fsm dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .reps_1(reps[1]), .reps_0(reps[0]),
        .cmp_p(cmp_p), .cmp_n(cmp_n), .sample(sample), .cmp_clk(cmp_clk),
        .dn_p_10(dn_p[10]), .dn_p_9(dn_p[9]), .dn_p_8(dn_p[8]), .dn_p_7(dn_p[7]), .dn_p_6(dn_p[6]),
        .dn_p_5(dn_p[5]), .dn_p_4(dn_p[4]), .dn_p_3(dn_p[3]), .dn_p_2(dn_p[2]), .dn_p_1(dn_p[1]), .dn_p_0(dn_p[0]),
        .dn_n_10(dn_n[10]), .dn_n_9(dn_n[9]), .dn_n_8(dn_n[8]), .dn_n_7(dn_n[7]), .dn_n_6(dn_n[6]),
        .dn_n_5(dn_n[5]), .dn_n_4(dn_n[4]), .dn_n_3(dn_n[3]), .dn_n_2(dn_n[2]), .dn_n_1(dn_n[1]), .dn_n_0(dn_n[0]),
        .row_15(row[15]), .row_14(row[14]), .row_13(row[13]), .row_12(row[12]), .row_11(row[11]), .row_10(row[10]),
        .row_9(row[9]), .row_8(row[8]), .row_7(row[7]), .row_6(row[6]), .row_5(row[5]), .row_4(row[4]),
        .row_3(row[3]), .row_2(row[2]), .row_1(row[1]), .row_0(row[0]),
        .col_15(col[15]), .col_14(col[14]), .col_13(col[13]), .col_12(col[12]), .col_11(col[11]), .col_10(col[10]),
        .col_9(col[9]), .col_8(col[8]), .col_7(col[7]), .col_6(col[6]), .col_5(col[5]), .col_4(col[4]),
        .col_3(col[3]), .col_2(col[2]), .col_1(col[1]), .col_0(col[0]),
        .cofdn_p_7(cofdn_p[7]), .cofdn_p_6(cofdn_p[6]), .cofdn_p_5(cofdn_p[5]), .cofdn_p_4(cofdn_p[4]),
        .cofdn_p_3(cofdn_p[3]), .cofdn_p_2(cofdn_p[2]), .cofdn_p_1(cofdn_p[1]), .cofdn_p_0(cofdn_p[0]),
        .cofdn_n_7(cofdn_n[7]), .cofdn_n_6(cofdn_n[6]), .cofdn_n_5(cofdn_n[5]), .cofdn_n_4(cofdn_n[4]),
        .cofdn_n_3(cofdn_n[3]), .cofdn_n_2(cofdn_n[2]), .cofdn_n_1(cofdn_n[1]), .cofdn_n_0(cofdn_n[0]),
        .tp_rst(tp_rst), .br_rst(br_rst),
        .dout_14(dout[14]), .dout_13(dout[13]), .dout_12(dout[12]), .dout_11(dout[11]), .dout_10(dout[10]),
        .dout_9(dout[9]), .dout_8(dout[8]), .dout_7(dout[7]), .dout_6(dout[6]), .dout_5(dout[5]),
        .dout_4(dout[4]), .dout_3(dout[3]), .dout_2(dout[2]), .dout_1(dout[1]), .dout_0(dout[0]),
        .valid(valid));

    always #(PERIOD / 2) clk = !clk;

    // COMPARATOR
    // The held input in LSB against mid-scale, one level a conversion as in
    // the power bench (-0.4, 0.6, -0.25, 0.003 and -0.75 vref). The decision
    // is the sign of the input less the steps switched so far; both outputs
    // return low when cmp_clk falls, as the comparator's buffers do.
    real levels[5] = '{-204.8, 307.2, -128.0, 1.536, -384.0};
    int  weights[11] = '{256, 128, 64, 32, 16, 8, 8, 4, 2, 1, 1};
    int  frame = 0;
    real held = 0.0;

    always @(negedge sample) begin
        held  = levels[frame % 5];
        frame = frame + 1;
    end

    always @(posedge cmp_clk) begin
        real steps;
        steps = 0.0;
        for (int j = 0; j < 11; j++)
            if (dn_p[10 - j]) steps = steps + weights[j];
            else if (dn_n[10 - j]) steps = steps - weights[j];
        #0.3 cmp_p = held > steps;
        cmp_n = !cmp_p;
    end

    always @(negedge cmp_clk) begin
        #0.3 cmp_p = 1'b0;
        cmp_n = 1'b0;
    end

    // WINDOW
    // The first frame after the release is left out, and the next four are
    // dumped, from the end of a sampling phase to the end of the fifth.
    initial begin
        #(2 * PERIOD + 10) rst_n = 1'b1;
        @(negedge sample);
        @(negedge sample);
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        repeat (4) @(negedge sample);
        $display("window_ns = %0.3f", 4 * FRAME);
        $display("last_code = %0d", dout[9:0]);
        $finish;
    end

endmodule
