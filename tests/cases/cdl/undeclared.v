module undeclared (a, y);
    input a;
    output y;
    INVX1 first (.A(a), .Y(middle));
    INVX1 second (.A(middle), .Y(y));
endmodule
