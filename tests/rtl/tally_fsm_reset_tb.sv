// Reset test of tally_fsm from an unknown state, with the clock stopped and running.

`timescale 1ns / 1ps

module tally_fsm_reset_tb;

    localparam real PERIOD = 62.5;

    // DUT
    logic        clk;
    logic        rst_n;
    logic        mode;
    logic [1:0]  reps;
    logic        cmp_p;
    logic        cmp_n;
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

    tally_fsm dut (.*);

    logic [89:0] outputs;
    logic [89:0] unknown;             // output bits seen as x or z
    logic [89:0] wrong;               // output bits off their reset value in reset
    logic [89:0] reset_values;
    int          checks = 0;
    int          wrong_values = 0;

    // sample high and the C_OF plates held low, every other output low
    assign reset_values = {1'b1, 55'd0, 16'hffff, 18'd0};

    assign outputs = {sample, cmp_clk, dn_p, dn_n, row, col, cofdn_p, cofdn_n, tp_rst, br_rst, dout, valid};

    // CHECKS
    task automatic check_known();
        checks++;
        for (int i = 0; i < 90; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    endtask

    task automatic check_reset_values();
        if (outputs !== reset_values) begin
            wrong_values++;
            $display("reset outputs at %0.1f ns: %h", $realtime, outputs);
            for (int i = 0; i < 90; i++)
                if (outputs[i] !== reset_values[i]) wrong[i] = 1'b1;
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 4) check_known();
            #(PERIOD / 4) clk = 1'b0;
            #(PERIOD / 4) check_known();
        end
    endtask

    // The comparator answers every firing with P higher.
    always @(posedge cmp_clk) #2 {cmp_p, cmp_n} = 2'b10;
    always @(negedge cmp_clk) #1 {cmp_p, cmp_n} = 2'b00;

    initial begin
        unknown = '0;
        wrong = '0;

        // Clock held low in reset, as in power-down
        clk = 1'b0;
        #(PERIOD * 2);
        rst_n = 1'b0;
        #(PERIOD * 2);
        check_known();
        check_reset_values();
        mode = 1'b0;
        reps = 2'd0;
        {cmp_p, cmp_n} = 2'b00;
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        clock_cycles(3 * 16);

        // Reset again with the clock running and the inputs unknown
        mode = 1'bx;
        reps = 2'bxx;
        rst_n = 1'b0;
        #1;
        check_reset_values();
        clock_cycles(4);
        check_reset_values();
        mode = 1'b0;
        reps = 2'd0;
        #(PERIOD * 0.2);
        rst_n = 1'b1;
        clock_cycles(3 * 16);

        // Release with mode high, which starts a sequence at once
        rst_n = 1'b0;
        #1;
        check_reset_values();
        clock_cycles(4);
        check_reset_values();
        mode = 1'b1;
        #(PERIOD * 0.2);
        rst_n = 1'b1;
        clock_cycles(3 * 16);

        $display("checks: %0d, wrong reset values: %0d", checks, wrong_values);
        for (int i = 0; i < 90; i++) begin
            if (unknown[i]) $display("unknown output bit %0d", 89 - i);
            if (wrong[i]) $display("output bit %0d off its reset value", 89 - i);
        end

        // The figure counts every output bit that was unknown after reset or
        // held a wrong value in reset.
        $display("unknown_outputs = %0d", $countones(unknown | wrong));
        $finish;
    end

endmodule
