// Four gates on separate inputs
// Each output is written as the function that the library states for one of nor3_1, mux2i_1, o211ai_2 and xor2_1.
module own (a, b, c, d0, d1, s, e1, e2, f, g, h, i, nor_y, mux_y, oai_y, xor_y);
  input a, b, c, d0, d1, s, e1, e2, f, g, h, i;
  output nor_y, mux_y, oai_y, xor_y;

  assign nor_y = ~a & ~b & ~c;
  assign mux_y = (~d0 & ~s) | (~d1 & s);
  assign oai_y = (~e1 & ~e2) | ~f | ~g;
  assign xor_y = (h & ~i) | (~h & i);
endmodule
