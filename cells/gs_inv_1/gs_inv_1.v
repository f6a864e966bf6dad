// gs_inv_1 functional model

`timescale 1ns / 1ps

module gs_inv_1 (A, Y, VPWR, VGND, VPB, VNB);
    input A;
    output Y;
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;

    assign Y = ~A;
endmodule
