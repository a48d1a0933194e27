module unknown_cell (a, y);
    input a;
    output y;
    NOR2X1 first (.A(a), .B(a), .Y(y));
endmodule
