// two four-phase clients arbitrated onto a pipeline of four C-element stages, rreq/rack at its far end
module handshake (req1, ack1, req2, ack2, rreq, rack);
    input req1;
    output ack1;
    input req2;
    output ack2;
    output rreq;
    input rack;

    wire grant1;
    wire grant2;
    wire pass1;
    wire pass2;
    wire pass1_n;
    wire pass2_n;
    wire idle;
    wire merged;
    wire lack;
    wire c1;
    wire c2;
    wire [3:0] free;
    wire hi;
    wire lo;

    // arbiter
    MUTEX2X1 arbiter (.R1(req1), .R2(req2), .G1(grant1), .G2(grant2));

    // A grant passes to the merge only while stage0 is empty, so the merged request falls and stage0
    // empties between two clients' tokens. An ungated merge would hold it high across a handover and
    // acknowledge the waiting client on the token of the one before.
    INVX1 empty0 (.A(lack), .Y(idle));
    C2X1 gate1 (.A(grant1), .B(idle), .Y(pass1));
    C2X1 gate2 (.A(grant2), .B(idle), .Y(pass2));

    // merge, pass1 | pass2
    INVX1 negate1 (.A(pass1), .Y(pass1_n));
    INVX1 negate2 (.A(pass2), .Y(pass2_n));
    NAND2X1 merge (.A(pass1_n), .B(pass2_n), .Y(merged));

    // acknowledges
    C2X1 acknowledge1 (.A(pass1), .B(lack), .Y(ack1));
    C2X1 acknowledge2 (.A(pass2), .B(lack), .Y(ack2));

    // stage k rises once its predecessor is full and its successor empty
    C2X1 stage0 (.A(merged), .B(free[0]), .Y(lack));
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
