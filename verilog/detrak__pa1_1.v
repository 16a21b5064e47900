// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__pa1_1 (X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
  input X;
  input Y;
  input CIN;
  output COUT;
  output SUM;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign COUT = X;
  assign SUM = (~(X^Y)&CIN);

  specify
    (X => COUT) = (36.073, 42.401);
    (X => SUM) = (84.064, 71.948);
    (Y => SUM) = (97.317, 79.816);
    (CIN => SUM) = (44.423, 34.868);
  endspecify
endmodule
