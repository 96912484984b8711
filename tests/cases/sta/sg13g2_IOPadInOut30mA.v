module top (c2p, c2p_en, pad, p2c);
  input c2p;
  input c2p_en;
  inout pad;
  output p2c;

  sg13g2_IOPadInOut30mA ua (.c2p(c2p), .c2p_en(c2p_en), .pad(pad), .p2c(p2c));
endmodule
