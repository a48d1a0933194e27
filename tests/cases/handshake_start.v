`timescale 1ns/1ps

module handshake_start;
    reg lreq = 1'b0;
    reg rack = 1'b0;
    wire lack;
    wire rreq;

    handshake dut (.lreq(lreq), .lack(lack), .rreq(rreq), .rack(rack));

    // every stage empty
    initial begin
        force dut.lack = 1'b0;
        force dut.c1 = 1'b0;
        force dut.c2 = 1'b0;
        force dut.free = 4'b0000;
        #5 force dut.free = 4'b1111;
        #5 release dut.lack;
        release dut.c1;
        release dut.c2;
        release dut.free;
    end

    task show(input [8*8-1:0] phase);
        $display("%0s lack=%b c1=%b c2=%b rreq=%b free=%b", phase, lack, dut.c1, dut.c2, rreq, dut.free);
    endtask

    // one four-phase cycle
    initial begin
        #11 show("start");
        lreq = 1'b1;
        #20 show("full");
        rack = 1'b1;
        #20 show("taken");
        lreq = 1'b0;
        #20 show("emptied");
        rack = 1'b0;
        #20 show("idle");
        $finish(0);
    end
endmodule
