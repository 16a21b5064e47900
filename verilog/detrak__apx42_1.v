// written by python -m detrak.verilog
`timescale 1ns/1ps

module detrak__apx42_1 (X1, X2, X3, X4, CARRY, SUM, VGND, VNB, VPB, VPWR);
  input X1;
  input X2;
  input X3;
  input X4;
  output CARRY;
  output SUM;
  input VGND;
  input VNB;
  input VPB;
  input VPWR;

  assign CARRY = ((X1|X2)&(X3|X4));
  assign SUM = ((X1^X2)^(X3^X4));

  specify
    (X1 => CARRY) = (73.834, 58.694);
    (X1 => SUM) = (140.223, 110.691);
    (X2 => CARRY) = (75.427, 62.109);
    (X2 => SUM) = (141.888, 112.333);
    (X3 => CARRY) = (65.328, 60.449);
    (X3 => SUM) = (142.929, 116.949);
    (X4 => CARRY) = (66.525, 63.687);
    (X4 => SUM) = (144.015, 117.981);
  endspecify
endmodule
