// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__mfa_1 (X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
  input X;
  input Y;
  input CIN;
  output COUT;
  output SUM;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign COUT = ((X&Y)|((X|Y)&CIN));
  assign SUM = ((X^Y)^CIN);

  specify
    (X => COUT) = (59.127, 89.003);
    (X => SUM) = (118.840, 105.055);
    (Y => COUT) = (58.694, 90.862);
    (Y => SUM) = (122.541, 102.707);
    (CIN => COUT) = (56.180, 86.021);
    (CIN => SUM) = (117.071, 94.512);
  endspecify
endmodule
