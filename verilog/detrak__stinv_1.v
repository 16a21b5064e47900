// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__stinv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign Y = ~A;

  specify
    (A => Y) = (94.418, 49.293);
  endspecify
endmodule
