module no_direction (a, y);
    input a;
    INVX1 first (.A(a), .Y(y));
endmodule
