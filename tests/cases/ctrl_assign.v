module amidcoc_ctrl(hpsel, hi);
  input hpsel;
  output hi;
  assign hi = hpsel;
endmodule
