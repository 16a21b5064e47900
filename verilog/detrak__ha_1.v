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
    (A => COUT) = (58.791, 34.835);
    (A => SUM) = (59.046, 67.545);
    (B => COUT) = (95.997, 82.296);
    (B => SUM) = (81.040, 92.018);
  endspecify
endmodule
