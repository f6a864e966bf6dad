// gs_dsff_1 functional model

`timescale 1ns / 1ps

module gs_dsff_1 (CLK, D, Q, VPWR, VGND, VPB, VNB);
    input CLK;
    input D;
    output reg Q;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    always @(posedge CLK)
        Q <= D;
endmodule
