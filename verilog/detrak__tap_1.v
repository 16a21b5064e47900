// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__tap_1 (VGND, VPWR);
  input VGND;
  input VPWR;
endmodule
