// Bench for the SDF runs in tests/verilog_gen.test: the model of sw_norl from
// verilog_cond.lib, annotated from the SDF file that the macro SDF names.
`timescale 1ns/1ps
module bench;
    reg f, r;
    wire y, ks, kz;
    sw_norl stage (.F(f), .R(r), .Y(y), .KS(ks), .KZ(kz));

    initial $sdf_annotate(`SDF, bench);

    // Y settles from x within the longest delay of the SDF files, 0.8 ns.
    always @(y) if ($realtime > 1) $display("%.3f %b", $realtime, y);

    // One input moves at a time, so that each Y edge follows one path: R
    // falls with F high, R rises with F low, F rises with R low, F falls with
    // R high.
    initial begin
        f = 0; r = 1;
        #1 f = 1;
        #1 r = 0;
        #1 f = 0;
        #1 r = 1;
        #1 r = 0;
        #1 f = 1;
        #1 r = 1;
        #1 f = 0;
        #1 $finish;
    end
endmodule
