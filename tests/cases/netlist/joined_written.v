module joined (a,
    y,
    z);
 input a;
 output y;
 output z;

 wire mid;
 wire \odd[3] ;

 INVX1 first (.A(a),
    .Y(mid));
 INVX1 second (.A(mid),
    .Y(\odd[3] ));
 INVX1 third (.A(\odd[3] ),
    .Y(z));
 assign y = mid;
endmodule
