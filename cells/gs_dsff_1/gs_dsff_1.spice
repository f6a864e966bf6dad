* gs_dsff_1 schematic

.subckt gs_dsff_1 CLK D Q VPWR VGND VPB VNB

* Delay the clock for the S1 closing path, as in gs_sdff_1
* The pfets are 0.42 um wide against gs_sdff_1's 0.64 um, which delays the close of the window. The
* S1 hold is longer on this cell's larger X, and a plain copy leaves the window less its hold short
* of gs_sdff_1's at ss.
XMA1N CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA1P CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMA2N CLKW CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMA2P CLKW CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Close the S1 window unless X has fallen
XMBN1 VGND CLKW NB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBN2 NB X CLKB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP1 CLKB CLKW VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMBP2 VPWR X CLKB VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Delay the clock by the separation in ID2
* The first stage pulls down through a long nfet whose gate is tied to VPWR, which delays the
* rising edge of CLKD without a long gate on CLK. The falling edge is not delayed, so the series
* precharge starts soon after CLK falls.
XMD1T DT1 VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.4
XMD1N DN1 CLK DT1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD1P DN1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMD2N CLKD DN1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMD2P CLKD DN1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15

* Delay CLKD for the S2 closing path, slowly on the closing edge only
* CLKDN falls slowly through the tied nfet, so the threshold of the second stage sets the close of
* the S2 window. Its gates are 0.18 um long, which lengthens the window by about 23 ps at tt.
XME1T ET1 VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XME1N CLKDN CLKD ET1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XME1P CLKDN CLKD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XME2N CLKDW CLKDN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XME2P CLKDW CLKDN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18

* Close the S2 window unless X has fallen
XMFN1 VGND CLKDW NBD VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN2 NBD X CLKBD VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP1 CLKBD CLKDW VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFP2 VPWR X CLKBD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* Precharge X only while both CLK and CLKD are low
XMPRD NP CLKD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMPRD2 NP CLKD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15
XMPRC X CLK NP VPB sky130_fd_pr__pfet_01v8 w=0.96 l=0.15

* Sample D in S1 and in S2, each drawn as two parallel stacks
XMS1C X CLK N1A VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1S N1A CLKB N1B VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1D N1B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1C2 X CLK N1A2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1S2 N1A2 CLKB N1B2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS1D2 N1B2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2C X CLKD N2A VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2S N2A CLKBD N2B VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2D N2B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2C2 X CLKD N2A2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2S2 N2A2 CLKBD N2B2 VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMS2D2 N2B2 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15

* Keep X at both levels, the low level only while CLKD is high
* The nfet keeper is off whenever the series precharge is on, so the two never fight.
XMXBN XB X VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMXBP XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMKD KN CLKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN KN XB X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.8
XMKP VPWR XB X VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.8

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
