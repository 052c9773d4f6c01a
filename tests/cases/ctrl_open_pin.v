module amidcoc_ctrl(\gain[0] , \gain[1] , hi);
  input \gain[0] ;
  input \gain[1] ;
  output hi;
  sg13g2_nand2_1 _03_ (
    .A(\gain[0] ),
    .Y(hi)
  );
endmodule
