module bus (a, y);
    input a;
    output y;
    wire [1:0] middle;
    INVX1 first (.A(a), .Y(y));
endmodule
