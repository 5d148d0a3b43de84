* tap that drives 1.1 pA into VPWR
.subckt tap VPWR VGND
I1 VGND VPWR 1.1p
C1 VPWR VGND 0.2f
.ends tap
