module handshake (lack,
    lreq,
    rack,
    rreq,
    VSS,
    VDD);
 output lack;
 input lreq;
 input rack;
 output rreq;
 inout VSS;
 inout VDD;

 wire c1;
 wire c2;
 wire hi;
 wire lo;
 wire [3:0] free;

 FILL1 FILLER_0_10 ();
 FILL1 FILLER_0_11 ();
 FILL1 FILLER_0_12 ();
 FILL1 FILLER_0_16 ();
 FILL1 FILLER_0_17 ();
 FILL1 FILLER_0_18 ();
 FILL1 FILLER_0_19 ();
 FILL1 FILLER_0_20 ();
 FILL1 FILLER_0_21 ();
 FILL1 FILLER_0_22 ();
 FILL1 FILLER_0_23 ();
 FILL1 FILLER_0_24 ();
 FILL1 FILLER_0_28 ();
 FILL1 FILLER_0_29 ();
 FILL1 FILLER_0_30 ();
 FILL1 FILLER_0_31 ();
 FILL1 FILLER_2_10 ();
 FILL1 FILLER_2_11 ();
 FILL1 FILLER_2_12 ();
 FILL1 FILLER_2_13 ();
 FILL1 FILLER_2_14 ();
 FILL1 FILLER_2_15 ();
 FILL1 FILLER_2_16 ();
 FILL1 FILLER_2_17 ();
 FILL1 FILLER_2_18 ();
 FILL1 FILLER_2_19 ();
 FILL1 FILLER_2_2 ();
 FILL1 FILLER_2_20 ();
 FILL1 FILLER_2_21 ();
 FILL1 FILLER_2_22 ();
 FILL1 FILLER_2_23 ();
 FILL1 FILLER_2_24 ();
 FILL1 FILLER_2_25 ();
 FILL1 FILLER_2_26 ();
 FILL1 FILLER_2_27 ();
 FILL1 FILLER_2_28 ();
 FILL1 FILLER_2_29 ();
 FILL1 FILLER_2_3 ();
 FILL1 FILLER_2_30 ();
 FILL1 FILLER_2_31 ();
 FILL1 FILLER_2_4 ();
 FILL1 FILLER_2_5 ();
 FILL1 FILLER_2_6 ();
 FILL1 FILLER_2_7 ();
 FILL1 FILLER_2_8 ();
 FILL1 FILLER_2_9 ();
 FILL1 FILLER_3_2 ();
 FILL1 FILLER_3_3 ();
 FILL1 FILLER_3_30 ();
 FILL1 FILLER_3_31 ();
 FILL1 FILLER_3_4 ();
 FILL1 FILLER_3_5 ();
 FILL1 FILLER_3_6 ();
 TAP TAP_0 ();
 TAP TAP_1 ();
 TAP TAP_2 ();
 TAP TAP_3 ();
 INVX1 empty1 (.A(c1),
    .Y(free[0]));
 INVX1 empty2 (.A(c2),
    .Y(free[1]));
 INVX1 empty3 (.A(rreq),
    .Y(free[2]));
 INVX1 empty4 (.A(rack),
    .Y(free[3]));
 C2X1 spare_c2 (.A(lo),
    .B(lo));
 C2PX1 spare_c2p (.A(lo),
    .P(lo));
 INVX1 spare_inv (.A(hi));
 C2X1 stage0 (.A(lreq),
    .B(free[0]),
    .Y(lack));
 C2X1 stage1 (.A(lack),
    .B(free[1]),
    .Y(c1));
 C2X1 stage2 (.A(c1),
    .B(free[2]),
    .Y(c2));
 C2X1 stage3 (.A(c2),
    .B(free[3]),
    .Y(rreq));
 TIE tie (.HI(hi),
    .LO(lo));
endmodule
