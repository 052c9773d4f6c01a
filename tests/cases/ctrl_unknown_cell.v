module amidcoc_ctrl(\gain[0] , hi);
  input \gain[0] ;
  output hi;
  sg13g2_nocell_1 _03_ (
    .A(\gain[0] ),
    .Y(hi)
  );
endmodule
