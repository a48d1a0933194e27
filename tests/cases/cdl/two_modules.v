module first (a);
    input a;
endmodule
module second (y);
    output y;
endmodule
