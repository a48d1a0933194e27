// hold's B1 has a port of its own and Y drives a spare O21AI in its place, so that Y keeps
// the feedback pin's load and OpenSTA has no loop to break
module kit_celement (A, B, held, Y);
    input A;
    input B;
    input held;
    output Y;
    wire both;
    wire either;

    sg13g2_nand2_1 and_gate (.A(A), .B(B), .Y(both));
    sg13g2_o21ai_1 hold (.A1(A), .A2(B), .B1(held), .Y(either));
    sg13g2_nand2_1 out (.A(both), .B(either), .Y(Y));
    sg13g2_o21ai_1 feedback (.A1(held), .A2(held), .B1(Y), .Y());
endmodule

module sicle_celement (A, B, Y);
    input A;
    input B;
    output Y;

    C2X1 cell (.A(A), .B(B), .Y(Y));
endmodule
