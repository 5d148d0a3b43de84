fill_1 rail capacitance and leakage
xdut vpwr 0 vpwr 0 fill_1
vdd vpwr 0 dc {vdd} ac 1

.control
* leakage into VPWR at vdd
op
* The current is taken from zero, since negating a zero current prints -0.
let leakage_pa = 0 - i(vdd) * 1e12
print leakage_pa

* The AC source has an amplitude of 1 V, so C = Im(I) / (2 pi f) with I the current into VPWR.
* Taking the imaginary part keeps any conductance between the rails out of the figure.
ac lin 1 1e6 1e6
let cap_ff = imag(-i(vdd)) / (2 * pi * real(frequency)) * 1e15
print cap_ff
.endc
