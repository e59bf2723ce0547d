module pipeline(clk, rst_n, din, en1, out0, out1);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  input en1;
  wire en1;
  output out0;
  wire out0;
  output out1;
  wire out1;
  wire _0_;
  wire _1_;
  wire d1;
  wire q0;
  wire q0_master;
  wire q1;
  sg13g2_slgcp_1 _2_ (
    .CLK(clk),
    .GATE(en1),
    .GCLK(_0_),
    .SCE(1'b0)
  );
  sg13g2_dfrbp_2 _3_ (
    .CLK(_0_),
    .D(d1),
    .Q(q1),
    .Q_N(_1_),
    .RESET_B(rst_n)
  );
  sg13g2_dllrq_1 _4_ (
    .D(din),
    .GATE_N(clk),
    .Q(q0_master),
    .RESET_B(rst_n)
  );
  sg13g2_dlhrq_1 _5_ (
    .D(q0_master),
    .GATE(clk),
    .Q(q0),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 d1_inverter (
    .A(q0),
    .Y(d1)
  );
  sg13g2_inv_1 out0_inverter (
    .A(q0),
    .Y(out0)
  );
  sg13g2_inv_1 out1_inverter (
    .A(q1),
    .Y(out1)
  );
endmodule
