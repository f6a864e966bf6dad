* contention case cell cut short

.subckt case_cell P1 P2 N1 N2 N3 VPWR VGND
XU1 NP P1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XU2 X P2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
