// gs_tap functional model

`timescale 1ns / 1ps

module gs_tap (VPWR, VGND);
    inout VPWR;
    inout VGND;
endmodule
