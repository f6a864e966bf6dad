* column case

.subckt pair A Y VPWR VGND VPB VNB
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.5
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.5
.ends
