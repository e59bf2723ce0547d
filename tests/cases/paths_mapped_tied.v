module pipeline(clk, rst_n, din, out0);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  output out0;
  wire out0;
  wire q0;
  wire d0;
  sg13g2_inv_1 d0_inverter (
    .A(din),
    .Y(d0)
  );
  sg13g2_sdfrbpq_1 q0_register (
    .CLK(clk),
    .D(1'b0),
    .Q(q0),
    .RESET_B(rst_n),
    .SCD(d0),
    .SCE(1'b1)
  );
  sg13g2_inv_1 out0_inverter (
    .A(q0),
    .Y(out0)
  );
endmodule
