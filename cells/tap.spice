* tap: ties the n-well to VPWR and the substrate to VGND, and holds no device
.subckt tap VPWR VGND
.ends tap
