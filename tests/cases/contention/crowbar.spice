* crowbar case cell: a precharge and a sampler that share the gate net CK
* XPR and XPX precharge X, XSC and XSD sample D, and XOT is a pull-down that CK does not gate.

.subckt crowbar_cell CK P S D VPWR VGND
XPR NP CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPX X P NP VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XSC X CK M VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSD M D VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOT X S VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XXBN XB X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXBP XB X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKN VGND XB X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XKP VPWR XB X VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends

* The same cell with a second pull-down through XSD that CK does not gate
.subckt crowbar_split CK P S D VPWR VGND
XPR NP CK VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XPX X P NP VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XSC X CK M VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSD M D VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XOT X S M VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XXBN XB X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XXBP XB X VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKN VGND XB X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XKP VPWR XB X VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
