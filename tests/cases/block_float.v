// cell inputs left floating in three ways, beside an open output, which is allowed
module block_float (a, y, z);
    input a;
    output y;
    output z;
    wire middle;
    wire loose;
    C2X1 first (.A(a), .B(), .Y(middle));
    INVX1 second (.A(loose), .Y(y));
    C2PX1 third (.A(middle), .Y());
    INVX1 fourth (.A(z), .Y());
endmodule
