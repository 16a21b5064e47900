// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__pa2_1 (X, Y, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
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
  assign SUM = ~((X&Y)|((X|Y)&CIN));

  specify
    (X => COUT) = (116.731, 137.337);
    (X => SUM) = (151.243, 127.083);
    (Y => COUT) = (134.877, 166.298);
    (Y => SUM) = (180.205, 145.228);
    (CIN => COUT) = (57.950, 83.781);
    (CIN => SUM) = (97.690, 68.294);
  endspecify
endmodule
