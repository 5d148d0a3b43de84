* fill_1 whose 0.55 fF between the rails lies only across its well ports
.subckt fill_1 VPWR VGND VPB VNB
C1 VPWR VNB 0.3f
C2 VPB VGND 0.25f
.ends fill_1
