* gs_fill_1 schematic

.subckt gs_fill_1 VPWR VGND VPB VNB
.ends
