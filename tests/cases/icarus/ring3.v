// three-stage Muller ring with no pass cell, stage 0 taking y2 straight
module ring3 (y0);
    output y0;

    wire y1;
    wire y2;
    wire free0;
    wire free1;
    wire free2;

    C2X1 stage0 (.A(y2), .B(free0), .Y(y0));
    C2X1 stage1 (.A(y0), .B(free1), .Y(y1));
    C2X1 stage2 (.A(y1), .B(free2), .Y(y2));

    INVX1 empty0 (.A(y1), .Y(free0));
    INVX1 empty1 (.A(y2), .Y(free1));
    INVX1 empty2 (.A(y0), .Y(free2));
endmodule
