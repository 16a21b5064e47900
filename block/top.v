// routed top of the library: the row test, and later the multipliers
module top (row_in, row_out);
  input [`ROWTEST_INPUTS-1:0] row_in;
  output [`ROWTEST_OUTPUTS-1:0] row_out;

  rowtest rows (.in(row_in), .out(row_out));
endmodule
