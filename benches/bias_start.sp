probe deck
.include $ROOT/spice/wl_driver.spice
VS VDD 0 {vdd}
VI IN 0 pulse(0 {vdd} 1n 100p 100p 5n 10n)
X1 IN WL VDD 0 wl_driver
CL WL 0 20f
.tran 10p 20n
.meas tran tr trig v(WL) val=0.18 rise=1 targ v(WL) val=1.62 rise=1
.end
