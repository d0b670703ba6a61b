// Pin packing of tally_fsm for the ngspice d_cosim model.

`timescale 1ns / 1ps

module tally_fsm_cosim (
    input  logic [6:0]  pins_in,    // clk rst_n mode reps_1 reps_0 cmp_p cmp_n
    output logic [31:0] pins_out_a, // sample cmp_clk dn_p dn_n row[15:8]
    output logic [31:0] pins_out_b, // row[7:0] col cofdn_p
    output logic [25:0] pins_out_c  // cofdn_n tp_rst br_rst dout valid
);

    // The Icarus shim carries each port in one 32-bit word, so the 90 output
    // pins are split over three ports. The first pin of a port is its MSB.
    logic [89:0] pins_out;

    tally_fsm logic_core (
        .clk     (pins_in[6]),
        .rst_n   (pins_in[5]),
        .mode    (pins_in[4]),
        .reps    (pins_in[3:2]),
        .cmp_p   (pins_in[1]),
        .cmp_n   (pins_in[0]),
        .sample  (pins_out[89]),
        .cmp_clk (pins_out[88]),
        .dn_p    (pins_out[87:77]),
        .dn_n    (pins_out[76:66]),
        .row     (pins_out[65:50]),
        .col     (pins_out[49:34]),
        .cofdn_p (pins_out[33:26]),
        .cofdn_n (pins_out[25:18]),
        .tp_rst  (pins_out[17]),
        .br_rst  (pins_out[16]),
        .dout    (pins_out[15:1]),
        .valid   (pins_out[0])
    );

    assign pins_out_a = pins_out[89:58];
    assign pins_out_b = pins_out[57:26];
    assign pins_out_c = pins_out[25:0];

endmodule
