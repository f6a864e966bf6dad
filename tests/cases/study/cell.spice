* gs_case_1, an extraction written for the study tests
.subckt gs_case_1 CLK D Q VPWR VGND VPB VNB
X0 x CLK n1 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 VPWR CLK x VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 Q x VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.36 l=0.15
X5 Q x VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15
X6 y x
+ VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X7 VPB p1 VNB VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
C0 w1 VGND 1e-15
.ends gs_case_1

* A second cell, whose nets must not be listed
.subckt gs_case_2 A Y VPWR VGND VPB VNB
X0 Y A z1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 z1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gs_case_2
