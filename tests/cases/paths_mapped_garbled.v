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
  always @(posedge clk) q0 <= din;
  sg13g2_inv_1 out0_inverter (
    .A(q0),
    .Y(out0)
  );
endmodule
