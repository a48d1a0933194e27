module bus (a, y);
    input a;
    output y;
    wire [1:0] middle;
    INVX1 first (.A(a), .Y(middle[1]));
    INVX1 second (.A(middle[1]), .Y(middle[0]));
    INVX1 third (.A(middle[0]), .Y(y));
endmodule
