* ports of fa_fb_1 as signoff extract writes them, devices left out
.subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB
.ends
