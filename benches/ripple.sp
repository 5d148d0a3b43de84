rca8_fb, rca8_cfa and rca8_fb_ci0, carry ripple at the macro Liberty's 40 ps and 5 fF
* A = 0xFF and B = 0, so that every bit propagates. CI (B[0] of rca8_fb_ci0) rises at 0.2 ns and falls at
* 6.2 ns with a 40 ps slew (20 % to 80 %, 66.7 ps full swing), and every output carries 5 fF.
vdd vpwr 0 dc {vdd}
vci ci 0 pwl(0 0 0.2n 0 0.2667n {vdd} 6.2n {vdd} 6.2667n 0)

xbridge vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr 0 0 0 0 0 0 0 0 ci
+ bridge_s0 bridge_s1 bridge_s2 bridge_s3 bridge_s4 bridge_s5 bridge_s6 bridge_s7 bridge_co vpwr 0 rca8_fb
xmirror vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr 0 0 0 0 0 0 0 0 ci
+ mirror_s0 mirror_s1 mirror_s2 mirror_s3 mirror_s4 mirror_s5 mirror_s6 mirror_s7 mirror_co vpwr 0 rca8_cfa
xtied vpwr vpwr vpwr vpwr vpwr vpwr vpwr vpwr ci 0 0 0 0 0 0 0
+ tied_s0 tied_s1 tied_s2 tied_s3 tied_s4 tied_s5 tied_s6 tied_s7 tied_co vpwr 0 rca8_fb_ci0

cbridge_s0 bridge_s0 0 5f
cbridge_s1 bridge_s1 0 5f
cbridge_s2 bridge_s2 0 5f
cbridge_s3 bridge_s3 0 5f
cbridge_s4 bridge_s4 0 5f
cbridge_s5 bridge_s5 0 5f
cbridge_s6 bridge_s6 0 5f
cbridge_s7 bridge_s7 0 5f
cbridge_co bridge_co 0 5f
cmirror_s0 mirror_s0 0 5f
cmirror_s1 mirror_s1 0 5f
cmirror_s2 mirror_s2 0 5f
cmirror_s3 mirror_s3 0 5f
cmirror_s4 mirror_s4 0 5f
cmirror_s5 mirror_s5 0 5f
cmirror_s6 mirror_s6 0 5f
cmirror_s7 mirror_s7 0 5f
cmirror_co mirror_co 0 5f
ctied_s0 tied_s0 0 5f
ctied_s1 tied_s1 0 5f
ctied_s2 tied_s2 0 5f
ctied_s3 tied_s3 0 5f
ctied_s4 tied_s4 0 5f
ctied_s5 tied_s5 0 5f
ctied_s6 tied_s6 0 5f
ctied_s7 tied_s7 0 5f
ctied_co tied_co 0 5f

.control
set num_threads=1
tran 1p 12.2n 0 5p
let half = v(vpwr)[0] / 2

meas tran rca8_fb_co_rise trig v(ci) val=half rise=1 targ v(bridge_co) val=half rise=1
meas tran rca8_fb_co_fall trig v(ci) val=half fall=1 targ v(bridge_co) val=half fall=1
meas tran rca8_cfa_co_rise trig v(ci) val=half rise=1 targ v(mirror_co) val=half rise=1
meas tran rca8_cfa_co_fall trig v(ci) val=half fall=1 targ v(mirror_co) val=half fall=1
meas tran rca8_fb_ci0_co_rise trig v(ci) val=half rise=1 targ v(tied_co) val=half rise=1
meas tran rca8_fb_ci0_co_fall trig v(ci) val=half fall=1 targ v(tied_co) val=half fall=1
.endc
.end
