// four-phase pipeline of four C-element stages between lreq/lack and rreq/rack
module handshake (lreq, lack, rreq, rack);
    input lreq;
    output lack;
    output rreq;
    input rack;

    wire c1;
    wire c2;
    wire [3:0] free;
    wire hi;
    wire lo;

    // stage k rises once its predecessor is full and its successor empty
    C2X1 stage0 (.A(lreq), .B(free[0]), .Y(lack));
    C2X1 stage1 (.A(lack), .B(free[1]), .Y(c1));
    C2X1 stage2 (.A(c1), .B(free[2]), .Y(c2));
    C2X1 stage3 (.A(c2), .B(free[3]), .Y(rreq));

    INVX1 empty1 (.A(c1), .Y(free[0]));
    INVX1 empty2 (.A(c2), .Y(free[1]));
    INVX1 empty3 (.A(rreq), .Y(free[2]));
    INVX1 empty4 (.A(rack), .Y(free[3]));

    // spare cells for metal-only changes, inputs held by the tie cell
    TIE tie (.HI(hi), .LO(lo));
    C2X1 spare_c2 (.A(lo), .B(lo), .Y());
    C2PX1 spare_c2p (.A(lo), .P(lo), .Y());
    INVX1 spare_inv (.A(hi), .Y());
endmodule
