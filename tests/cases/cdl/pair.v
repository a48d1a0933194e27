// two stages of a ring, with an open output and an unused tie output
module pair (a, y);
    input a;
    output y;
    wire middle;
    wire hi;
    C2X1 first (.A(a), .B(hi), .Y(middle));
    INVX1 second (.A(middle), .Y(y));
    TIE tie (.HI(hi), .LO());
    C2PX1 spare (.A(hi), .P(middle), .Y());
endmodule
