// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign Y = ~A;

  specify
    (A => Y) = (23.802, 18.199);
  endspecify
endmodule
