* ports of fa_cfa_1 as signoff extract writes them, devices left out
.subckt fa_cfa_1 A B CI S CO VPWR VGND VPB VNB
.ends
