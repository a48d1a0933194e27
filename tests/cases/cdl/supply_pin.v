module supply_pin (a, y);
    input a;
    output y;
    INVX1 first (.A(a), .Y(y), .VDD(a));
endmodule
