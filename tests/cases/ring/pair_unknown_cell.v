module pair (a,
    y,
    VSS,
    VDD);
 input a;
 output y;
 inout VSS;
 inout VDD;

 wire mid;

 FILL1 FILLER_0_0 ();
 INVX1 first (.A(a),
    .Y(mid));
 NAND9X1 second (.A(mid),
    .Y(y));
endmodule
