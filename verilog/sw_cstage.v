// sw_cstage: C-element ring stage, Y = NOT C(F, NOT R)
`timescale 1ns/10ps
`celldefine
module sw_cstage (F, R, Y);
    input F, R;
    output Y;

    sw_cstage_state state (Y, F, R);
endmodule
`endcelldefine

primitive sw_cstage_state (Y, F, R);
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
