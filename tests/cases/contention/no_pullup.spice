* contention case cell with its pull-up pfet drawn to another net than X

.subckt case_cell P1 P2 N1 N2 N3 VPWR VGND
XU1 NP P1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2 XP P2 NP VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD1 X N1 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD2 X N2 M VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD3 M N3 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XXBN XB X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXBP XB X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKN VGND XB X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XKP VPWR XB X VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
