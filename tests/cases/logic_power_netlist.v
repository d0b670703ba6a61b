module tally_fsm(clk, d, q);
  input clk;
  input d;
  output q;
  wire _01_;
  wire clk_bank_0;
  sky130_fd_sc_hd__dlclkp_1 \gate_early.icg  (
    .CLK(clk),
    .GATE(d),
    .GCLK(clk_bank_0)
  );
  sky130_fd_sc_hd__dfrtp_1 _10_ (
    .CLK(clk),
    .D(_01_),
    .Q(q),
    .RESET_B(d)
  );
  sky130_fd_sc_hd__dfrtp_1 _11_ (
    .CLK(clk_bank_0),
    .D(d),
    .Q(_01_),
    .RESET_B(d)
  );
  sky130_fd_sc_hd__nand2_1 _12_ (
    .A(d),
    .B(_01_),
    .Y(q)
  );
endmodule
