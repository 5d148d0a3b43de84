* Two stand-in adders whose CO follows CI through an RC, with the bridge's resistor 9.8k against the mirror's 10k
.subckt fa_fb_1 A B CI S CO VPWR VGND VPB VNB
ebuffer follow VGND CI VGND 1
rdelay follow CO 9.8k
cdelay CO VGND 10f
rsum S VGND 1meg
.ends fa_fb_1

.subckt fa_cfa_1 A B CI S CO VPWR VGND VPB VNB
ebuffer follow VGND CI VGND 1
rdelay follow CO 10k
cdelay CO VGND 10f
rsum S VGND 1meg
.ends fa_cfa_1
