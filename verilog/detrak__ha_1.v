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
    (A => COUT) = (56.224, 33.485);
    (A => SUM) = (54.372, 63.348);
    (B => COUT) = (91.236, 76.257);
    (B => SUM) = (75.118, 86.541);
  endspecify
endmodule
