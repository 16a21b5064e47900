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
    (X => COUT) = (112.583, 136.611);
    (X => SUM) = (148.577, 120.707);
    (Y => COUT) = (132.121, 165.343);
    (Y => SUM) = (177.309, 140.245);
    (CIN => COUT) = (56.336, 80.611);
    (CIN => SUM) = (92.653, 64.466);
  endspecify
endmodule
