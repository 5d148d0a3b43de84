fa_fb_1 against fa_cfa_1, carry-in to carry-out
* Each adder is placed twice, with A = 1, B = 0 and with A = 0, B = 1, the two side states in which CI
* moves CO. CI rises at 0.2 ns and falls at 2.2 ns with a 40 ps slew (20 % to 80 %, 66.7 ps full swing),
* and every output carries 5 fF.
vdd vpwr 0 dc {vdd}
vci ci 0 pwl(0 0 0.2n 0 0.2667n {vdd} 2.2n {vdd} 2.2667n 0)

xbridge_a vpwr 0 ci bridge_sum_a bridge_carry_a vpwr 0 vpwr 0 fa_fb_1
xbridge_b 0 vpwr ci bridge_sum_b bridge_carry_b vpwr 0 vpwr 0 fa_fb_1
xmirror_a vpwr 0 ci mirror_sum_a mirror_carry_a vpwr 0 vpwr 0 fa_cfa_1
xmirror_b 0 vpwr ci mirror_sum_b mirror_carry_b vpwr 0 vpwr 0 fa_cfa_1

cbridge_sum_a bridge_sum_a 0 5f
cbridge_sum_b bridge_sum_b 0 5f
cbridge_carry_a bridge_carry_a 0 5f
cbridge_carry_b bridge_carry_b 0 5f
cmirror_sum_a mirror_sum_a 0 5f
cmirror_sum_b mirror_sum_b 0 5f
cmirror_carry_a mirror_carry_a 0 5f
cmirror_carry_b mirror_carry_b 0 5f

.control
tran 1p 4.2n 0 5p
let half = v(vpwr)[0] / 2

meas tran bridge_rise_a trig v(ci) val=half rise=1 targ v(bridge_carry_a) val=half rise=1
meas tran bridge_rise_b trig v(ci) val=half rise=1 targ v(bridge_carry_b) val=half rise=1
meas tran bridge_fall_a trig v(ci) val=half fall=1 targ v(bridge_carry_a) val=half fall=1
meas tran bridge_fall_b trig v(ci) val=half fall=1 targ v(bridge_carry_b) val=half fall=1
meas tran mirror_rise_a trig v(ci) val=half rise=1 targ v(mirror_carry_a) val=half rise=1
meas tran mirror_rise_b trig v(ci) val=half rise=1 targ v(mirror_carry_b) val=half rise=1
meas tran mirror_fall_a trig v(ci) val=half fall=1 targ v(mirror_carry_a) val=half fall=1
meas tran mirror_fall_b trig v(ci) val=half fall=1 targ v(mirror_carry_b) val=half fall=1

* the slower side state of each edge
let bridge_rise_ps = (bridge_rise_a + bridge_rise_b + abs(bridge_rise_a - bridge_rise_b)) / 2 * 1e12
let bridge_fall_ps = (bridge_fall_a + bridge_fall_b + abs(bridge_fall_a - bridge_fall_b)) / 2 * 1e12
let mirror_rise_ps = (mirror_rise_a + mirror_rise_b + abs(mirror_rise_a - mirror_rise_b)) / 2 * 1e12
let mirror_fall_ps = (mirror_fall_a + mirror_fall_b + abs(mirror_fall_a - mirror_fall_b)) / 2 * 1e12
let bridge_over_mirror_rise = bridge_rise_ps / mirror_rise_ps
let bridge_over_mirror_fall = bridge_fall_ps / mirror_fall_ps
print bridge_rise_ps bridge_fall_ps mirror_rise_ps mirror_fall_ps
print bridge_over_mirror_rise bridge_over_mirror_fall
.endc
