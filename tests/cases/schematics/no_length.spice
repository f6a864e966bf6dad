* length case

.subckt one A Y VGND VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42
.ends
