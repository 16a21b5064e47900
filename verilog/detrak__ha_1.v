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
    (A => COUT) = (58.768, 34.834);
    (A => SUM) = (59.019, 67.504);
    (B => COUT) = (95.856, 82.292);
    (B => SUM) = (81.029, 91.957);
  endspecify
endmodule
