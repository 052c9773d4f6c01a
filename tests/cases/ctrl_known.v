module amidcoc_ctrl(\gain[0] , \gain[1] , \gain[2] , hpsel, \tap[0] , \tap[1] , \tap[2] , \tap[3] , \tap[4] , \tap[5] , \shunt[0] , \shunt[1] , \shunt[2] , \shunt[3] , \shunt[4] , hi);
  input \gain[0] ;
  input \gain[1] ;
  input \gain[2] ;
  input hpsel;
  output \tap[0] ;
  output hi;
  wire _00_;
  sg13g2_inv_1 _03_ (
    .A(\gain[0] ),
    .Y(_00_)
  );
  sg13g2_nand2_1 _04_ (
    .Y(\tap[0] ),
    .B(hpsel),
    .A(_00_)
  );
  sg13g2_buf_1 _05_ (
    .A(hpsel),
    .X(hi)
  );
endmodule
