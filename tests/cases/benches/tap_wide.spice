* tap with 0.55 fF between the rails
.subckt tap VPWR VGND
C1 VPWR VGND 0.55f
.ends tap
