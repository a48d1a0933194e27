// stage0 is enabled at the start, and the spare's rise withdraws its input a through the inverter
module withdraw (y0);
    output y0;

    wire hi;
    wire q;
    wire a;

    TIE tie (.HI(hi), .LO());
    C2X1 spare (.A(hi), .B(hi), .Y(q));
    INVX1 flip (.A(q), .Y(a));
    C2X1 stage0 (.A(a), .B(hi), .Y(y0));
endmodule
