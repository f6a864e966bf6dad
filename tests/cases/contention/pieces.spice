* contention case cell split into pieces as an RC extraction splits it
* X is x and its pieces x__a and x__b, VGND is vgnd and vgnd__a, and no transistor of a path
* touches the piece that keeps the net's own name.

.subckt case_cell P1 P2 N1 N2 N3 VPWR VGND
XU1 NP P1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2 X__a P2 NP VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XD1 X__b N1 VGND__a VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD2 X__a N2 M VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XD3 M N3 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XXBN XB X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXBP XB X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKN VGND XB X__b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XKP VPWR XB X__a VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
Rw0 X X__a 120.5
Rw1 X__a X__b 80.25
Rw2 VGND VGND__a 3.5
.ends
