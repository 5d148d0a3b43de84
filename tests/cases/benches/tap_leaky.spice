* tap with a 1.1 pA path between the rails at 1.8 V
.subckt tap VPWR VGND
R1 VPWR VGND 1.63636e12
C1 VPWR VGND 0.2f
.ends tap
