* gs_sdff_1 schematic

.subckt gs_sdff_1 CLK D Q VPWR VGND VPB VNB

* Delay the clock for the closing path
XMA1N CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1P CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XMA2N CLKW CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2P CLKW CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* Close the window unless X has fallen
XMBN1 VGND CLKW NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBN2 NB X CLKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP1 CLKB CLKW VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMBP2 VPWR X CLKB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Precharge X and sample D in two parallel stacks
XMPRE X CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMS1C X CLK N1A VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1S N1A CLKB N1B VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1D N1B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1C2 X CLK N1A2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1S2 N1A2 CLKB N1B2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1D2 N1B2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15

* Keep X at both levels
XMXBN XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMXBP XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKN VGND XB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMKP VPWR XB X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.0

* Drive Y from X while CLK is high
XMYC VGND CLK NY VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMYN NY X Y VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMYP VPWR X Y VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* Hold Y, with the low level released while X is low
XMLFX VGND X NF VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.3
XMLFN NF YB Y VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.3
XMLFP Y YB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMLN VGND Y YB VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMLP VPWR Y YB VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* Drive Q from YB
XMQN Q YB VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMQP Q YB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
.ends
