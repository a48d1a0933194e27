// ring5 with each C-element built from sg13g2_stdcell gates, y = AB + (A + B)y,
// for the rate comparison; the ring nets carry the same names as in ring5
module ring5_kit (y0);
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
    wire stage0_both;
    wire stage0_either;
    wire stage1_both;
    wire stage1_either;
    wire stage2_both;
    wire stage2_either;
    wire stage3_both;
    wire stage3_either;
    wire stage4_both;
    wire stage4_either;
    wire pass_both;
    wire pass_held;

    // stage k takes its predecessor's output and the inverse of its successor's
    sg13g2_nand2_1 stage0_and (.A(back), .B(free0), .Y(stage0_both));
    sg13g2_o21ai_1 stage0_hold (.A1(back), .A2(free0), .B1(y0), .Y(stage0_either));
    sg13g2_nand2_1 stage0_out (.A(stage0_both), .B(stage0_either), .Y(y0));

    sg13g2_nand2_1 stage1_and (.A(y0), .B(free1), .Y(stage1_both));
    sg13g2_o21ai_1 stage1_hold (.A1(y0), .A2(free1), .B1(y1), .Y(stage1_either));
    sg13g2_nand2_1 stage1_out (.A(stage1_both), .B(stage1_either), .Y(y1));

    sg13g2_nand2_1 stage2_and (.A(y1), .B(free2), .Y(stage2_both));
    sg13g2_o21ai_1 stage2_hold (.A1(y1), .A2(free2), .B1(y2), .Y(stage2_either));
    sg13g2_nand2_1 stage2_out (.A(stage2_both), .B(stage2_either), .Y(y2));

    sg13g2_nand2_1 stage3_and (.A(y2), .B(free3), .Y(stage3_both));
    sg13g2_o21ai_1 stage3_hold (.A1(y2), .A2(free3), .B1(y3), .Y(stage3_either));
    sg13g2_nand2_1 stage3_out (.A(stage3_both), .B(stage3_either), .Y(y3));

    sg13g2_nand2_1 stage4_and (.A(y3), .B(free4), .Y(stage4_both));
    sg13g2_o21ai_1 stage4_hold (.A1(y3), .A2(free4), .B1(y4), .Y(stage4_either));
    sg13g2_nand2_1 stage4_out (.A(stage4_both), .B(stage4_either), .Y(y4));

    sg13g2_inv_1 empty0 (.A(y1), .Y(free0));
    sg13g2_inv_1 empty1 (.A(y2), .Y(free1));
    sg13g2_inv_1 empty2 (.A(y3), .Y(free2));
    sg13g2_inv_1 empty3 (.A(y4), .Y(free3));
    sg13g2_inv_1 empty4 (.A(y0), .Y(free4));

    // the plus-input C-element y = A(P + y) from nand gates, with P held high
    sg13g2_tiehi tie (.L_HI(hi));
    sg13g2_nand2_1 pass_and (.A(y4), .B(hi), .Y(pass_both));
    sg13g2_nand2_1 pass_hold (.A(y4), .B(back), .Y(pass_held));
    sg13g2_nand2_1 pass_out (.A(pass_both), .B(pass_held), .Y(back));
endmodule
