`timescale 1ns/1ps

module handshake_start;
    reg req1 = 1'b0;
    reg req2 = 1'b0;
    reg rack = 1'b0;
    wire ack1;
    wire ack2;
    wire rreq;

    handshake dut (.req1(req1), .ack1(ack1), .req2(req2), .ack2(ack2), .rreq(rreq), .rack(rack));

    // every stage empty
    initial begin
        force dut.pass1 = 1'b0;
        force dut.pass2 = 1'b0;
        force dut.lack = 1'b0;
        force dut.c1 = 1'b0;
        force dut.c2 = 1'b0;
        force dut.idle = 1'b0;
        force dut.merged = 1'b0;
        force dut.free = 4'b0000;
        #5 force dut.idle = 1'b1;
        force dut.free = 4'b1111;
        #5 release dut.pass1;
        release dut.pass2;
        release dut.lack;
        release dut.c1;
        release dut.c2;
        release dut.idle;
        release dut.merged;
        release dut.free;
    end

    task show(input [8*8-1:0] phase);
        $display("%0s ack1=%b ack2=%b pass1=%b lack=%b c1=%b c2=%b rreq=%b free=%b", phase, ack1, ack2, dut.pass1,
            dut.lack, dut.c1, dut.c2, rreq, dut.free);
    endtask

    // one four-phase cycle of client 1
    initial begin
        #11 show("start");
        req1 = 1'b1;
        #20 show("full");
        rack = 1'b1;
        #20 show("taken");
        req1 = 1'b0;
        #20 show("emptied");
        rack = 1'b0;
        #20 show("idle");
        $finish(0);
    end
endmodule
