// gs_fill_1 functional model

`timescale 1ns / 1ps

module gs_fill_1 (VPWR, VGND, VPB, VNB);
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
endmodule
