// sw_norr: NOR ring stage, Right configuration, Y = NOT C(F, NOT R)
`timescale 1ns/10ps
`celldefine
module sw_norr (F, R, Y, KS, KZ);
    input F, R;
    output Y;

    // K nodes of the two NOR gates, analog, for a K-node control slice;
    // the model leaves them undriven
    inout KS, KZ;

    sw_norr_state state (Y, F, R);
endmodule
`endcelldefine

primitive sw_norr_state (Y, F, R);
    output Y;
    reg Y;
    input F, R;

    table
    //  F R : Y : Y+
        1 0 : ? : 0 ;
        0 1 : ? : 1 ;
        1 1 : ? : - ;
        0 0 : ? : - ;
        x 0 : 0 : - ;
        1 x : 0 : - ;
        x 1 : 1 : - ;
        0 x : 1 : - ;
    endtable
endprimitive
