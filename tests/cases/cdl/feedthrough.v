module feedthrough (a, y, z);
    input a;
    output y;
    output z;
    INVX1 first (.A(a), .Y(y));
    assign z = y;
endmodule
