module unknown_pin (a, y);
    input a;
    output y;
    INVX1 first (.A(a), .Z(y));
endmodule
