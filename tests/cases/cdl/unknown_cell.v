module unknown_cell (a, y);
    input a;
    output y;
    NAND2X1 first (.A(a), .B(a), .Y(y));
endmodule
