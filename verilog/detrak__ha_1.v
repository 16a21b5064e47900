// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__ha_1 (A, B, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output COUT;
  output SUM;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign COUT = (A&B);
  assign SUM = (A^B);

  specify
    (A => COUT) = (57.995, 35.469);
    (A => SUM) = (56.680, 62.977);
    (B => COUT) = (92.472, 78.649);
    (B => SUM) = (75.749, 85.578);
  endspecify
endmodule
