* gs_tap schematic

.subckt gs_tap VPWR VGND
.ends
