// first and second race, each one's rise holding the other low, and stage0 rises only if first wins
module race (y0);
    output y0;

    wire hi;
    wire q1;
    wire q2;
    wire nq1;
    wire nq2;

    TIE tie (.HI(hi), .LO());
    C2X1 first (.A(hi), .B(nq2), .Y(q1));
    C2X1 second (.A(hi), .B(nq1), .Y(q2));
    INVX1 flip1 (.A(q1), .Y(nq1));
    INVX1 flip2 (.A(q2), .Y(nq2));
    C2X1 stage0 (.A(q1), .B(hi), .Y(y0));
endmodule
