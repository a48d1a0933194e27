// an eight-stage four-phase pipeline whose die the flow sizes from a utilisation
module block_pipe (lreq, lack, rreq, rack);
    input lreq;
    output lack;
    output rreq;
    input rack;

    wire full1;
    wire full2;
    wire full3;
    wire full4;
    wire full5;
    wire full6;
    wire free0;
    wire free1;
    wire free2;
    wire free3;
    wire free4;
    wire free5;
    wire free6;
    wire free7;

    C2X1 stage0 (.A(lreq), .B(free0), .Y(lack));
    C2X1 stage1 (.A(lack), .B(free1), .Y(full1));
    C2X1 stage2 (.A(full1), .B(free2), .Y(full2));
    C2X1 stage3 (.A(full2), .B(free3), .Y(full3));
    C2X1 stage4 (.A(full3), .B(free4), .Y(full4));
    C2X1 stage5 (.A(full4), .B(free5), .Y(full5));
    C2X1 stage6 (.A(full5), .B(free6), .Y(full6));
    C2X1 stage7 (.A(full6), .B(free7), .Y(rreq));
    INVX1 empty0 (.A(full1), .Y(free0));
    INVX1 empty1 (.A(full2), .Y(free1));
    INVX1 empty2 (.A(full3), .Y(free2));
    INVX1 empty3 (.A(full4), .Y(free3));
    INVX1 empty4 (.A(full5), .Y(free4));
    INVX1 empty5 (.A(full6), .Y(free5));
    INVX1 empty6 (.A(rreq), .Y(free6));
    INVX1 empty7 (.A(rack), .Y(free7));
endmodule
