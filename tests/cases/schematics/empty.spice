* empty case

.subckt none VPWR VGND
.ends
