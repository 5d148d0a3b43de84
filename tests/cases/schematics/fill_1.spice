* fill_1: carries the rails, wells and implants across one site
.subckt fill_1 VPWR VGND VPB VNB
.ends fill_1
