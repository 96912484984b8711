module top (c2p, c2p_en, pad);
  input c2p;
  input c2p_en;
  output pad;

  sg13g2_IOPadTriOut16mA ua (.c2p(c2p), .c2p_en(c2p_en), .pad(pad));
endmodule
