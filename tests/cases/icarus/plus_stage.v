// ring5 with stage 2 a C2PX1 taking its successor on P, which lets it fall without waiting for stage 3
module ring5 (y0);
    output y0;

    wire y1;
    wire y2;
    wire y3;
    wire y4;
    wire free0;
    wire free1;
    wire free2;
    wire free3;
    wire free4;
    wire back;
    wire hi;

    // stage k takes its predecessor's output and the inverse of its successor's
    C2X1 stage0 (.A(back), .B(free0), .Y(y0));
    C2X1 stage1 (.A(y0), .B(free1), .Y(y1));
    C2PX1 stage2 (.A(y1), .P(free2), .Y(y2));
    C2X1 stage3 (.A(y2), .B(free3), .Y(y3));
    C2X1 stage4 (.A(y3), .B(free4), .Y(y4));

    INVX1 empty0 (.A(y1), .Y(free0));
    INVX1 empty1 (.A(y2), .Y(free1));
    INVX1 empty2 (.A(y3), .Y(free2));
    INVX1 empty3 (.A(y4), .Y(free3));
    INVX1 empty4 (.A(y0), .Y(free4));

    // with P held high the C2PX1 passes y4 on to stage 0; with P and A exchanged
    // it would latch high at the first rise of y4 and stop the ring
    TIE tie (.HI(hi), .LO());
    C2PX1 pass (.A(y4), .P(hi), .Y(back));
endmodule
