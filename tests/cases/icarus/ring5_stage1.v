// stage1 of the routed ring5 driven from its own inputs, with the SDF given as SDF on the iverilog line
`timescale 1ns/1ps

module ring5_stage1_bench;
    ring5 dut ();

    real changed;

    initial begin
        $sdf_annotate(`SDF, dut);

        // reset stage1, then hold B high
        force dut.y0 = 1'b0;
        force dut.free1 = 1'b0;
        #5;
        force dut.free1 = 1'b1;
        #5;

        changed = $realtime;
        force dut.y0 = 1'b1;
        wait (dut.y1 === 1'b1);
        $display("rise %.3f", $realtime - changed);
        #5;

        force dut.free1 = 1'b0;
        #5;
        changed = $realtime;
        force dut.y0 = 1'b0;
        wait (dut.y1 === 1'b0);
        $display("fall %.3f", $realtime - changed);
        $finish(0);
    end
endmodule
