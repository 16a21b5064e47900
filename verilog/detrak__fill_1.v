// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__fill_1 (VGND, VNB, VPB, VPWR);
  input VGND;
  input VNB;
  input VPB;
  input VPWR;
endmodule
