por on a fast supply ramp and a brown-out
.include $ROOT/spice/por.spice

* ramp in 1 us, then a dip to 0.7 V for 10 us with a 1 us recovery
VS SUPPLY 0 pwl(0 0 1u {vdd} 20u {vdd} 21u 0.7 31u 0.7 32u {vdd} 50u {vdd})
RS SUPPLY VDD 10
CD VDD 0 5p
VM VDD VPOR 0
XDUT VPOR 0 POR_N por

* por_n into one kit buffer and its wire
XLOAD POR_N 0 0 VDD VDD LOAD sky130_fd_sc_hd__buf_2
CW POR_N 0 20f
CL LOAD 0 5f

BGOOD GOOD 0 v=v(VDD)-min(1.62,{vdd}-1m)

* por_n is compared with half of VDD inside two windows only. A por_n that is
* high when a window opens reads as a release at the opening, and one that
* never rises reads as a release at the close, so no measure comes back empty.
VWINDOW WINDOW 0 pwl(0 -10 0.3u -10 0.31u 0 18.9u 0 19u 10 25u 10 25.1u -10 26u -10 26.1u 0 48.9u 0 49u 10)
BHALF ABOVE 0 v=v(POR_N)-0.5*v(VDD)+v(WINDOW)

.option method=gear

.control
save v(vdd) v(por_n) v(good) v(above)
tran 10n 50u 0 10n
meas tran t_good when v(GOOD)=0 rise=1 from=0 to=10u
meas tran t_release when v(ABOVE)=0 rise=1 from=0.2u to=19.5u
meas tran t_good_dip when v(GOOD)=0 rise=1 from=25u to=40u
meas tran t_release_dip when v(ABOVE)=0 rise=1 from=25.5u to=49.5u
let pulse_us = (t_release-t_good)*1e6
print pulse_us
let dip_pulse_us = (t_release_dip-t_good_dip)*1e6
print dip_pulse_us

* waveforms for the datasheet
wrdata por_fast_wave.txt v(vdd) v(por_n)
.endc
.end
