// ring3 with stage 2 enabled by a tie low, so that y2 can never rise
module ring3_stuck (y0);
    output y0;

    wire y1;
    wire y2;
    wire free0;
    wire free1;
    wire low;

    C2X1 stage0 (.A(y2), .B(free0), .Y(y0));
    C2X1 stage1 (.A(y0), .B(free1), .Y(y1));
    C2X1 stage2 (.A(y1), .B(low), .Y(y2));

    INVX1 empty0 (.A(y1), .Y(free0));
    INVX1 empty1 (.A(y2), .Y(free1));
    TIE tie (.HI(), .LO(low));
endmodule
