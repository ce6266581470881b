por on a fast supply ramp, a slow fall and a sweep of dips
.include $ROOT/spice/por.spice

* Three sources in series: the ramp, a slow fall and the dips. Each run moves
* the part that it does not use out of its time span, so no run simulates
* another run's waveform.
.param fall_at=10u dips_at=1 top=1.0

* ramp in 1 us
VS SUPPLY FALLING pwl(0 0 1u {vdd})

* fall to 1 V in 200 us and back
VFALL FALLING DIPPING pwl(0 0 200u {1.0-vdd} 201u 0) td={fall_at}

* dips of 1 us, 10 us and 100 us, each with a fall and a recovery of 1 us and
* 8 us after it, to 0 V, 0.4 V, 0.7 V, 1 V and the shallowest depth (top)
VDIP DIPPING 0 pwl(0 0
+ 1u {-vdd} 2u {-vdd} 3u 0
+ 11u 0 12u {0.4-vdd} 13u {0.4-vdd} 14u 0
+ 22u 0 23u {0.7-vdd} 24u {0.7-vdd} 25u 0
+ 33u 0 34u {1.0-vdd} 35u {1.0-vdd} 36u 0
+ 44u 0 45u {top-vdd} 46u {top-vdd} 47u 0
+ 55u 0 56u {-vdd} 66u {-vdd} 67u 0
+ 75u 0 76u {0.4-vdd} 86u {0.4-vdd} 87u 0
+ 95u 0 96u {0.7-vdd} 106u {0.7-vdd} 107u 0
+ 115u 0 116u {1.0-vdd} 126u {1.0-vdd} 127u 0
+ 135u 0 136u {top-vdd} 146u {top-vdd} 147u 0
+ 155u 0 156u {-vdd} 256u {-vdd} 257u 0
+ 265u 0 266u {0.7-vdd} 366u {0.7-vdd} 367u 0
+ 375u 0 376u {top-vdd} 476u {top-vdd} 477u 0) td={dips_at}

RS SUPPLY VDD 10
CD VDD 0 5p
VM VDD VPOR 0
XDUT VPOR 0 POR_N por

* por_n into one kit buffer and its wire
XLOAD POR_N 0 0 VDD VDD LOAD sky130_fd_sc_hd__buf_2
CW POR_N 0 20f
CL LOAD 0 5f

BGOOD GOOD 0 v=v(VDD)-min(1.62,{vdd}-1m)
BHALF ABOVE 0 v=v(POR_N)-0.5*v(VDD)

.option method=gear

.control
save v(vdd) v(por_n) v(good) v(above)

* power-on pulse, searched once VDD is past 0.3 of its final value
tran 10n 10u 0 10n
meas tran t_good when v(good)=0 rise=1
meas tran t_release when v(above)=0 rise=1 from=0.3u
let pulse_us = (t_release-t_good)*1e6
print pulse_us

* waveforms for the datasheet
wrdata por_fast_wave.txt v(vdd) v(por_n)

* falling threshold, at 5 mV/us or slower
tran 10n 210u 0 100n
meas tran trip_fall_v find v(vdd) when v(above)=0 fall=1 from=10u to=210u

* the shallowest dips stop 50 mV under it
let top = trip_fall_v - 0.05
alterparam top = $&top
alterparam fall_at = 1
alterparam dips_at = 10u
reset
save v(vdd) v(por_n) v(good) v(above)

* dip sweep
* A dip pulls POR_N low when POR_N is low as VDD is back at 1.62 V, or when
* it fell while VDD was above 0.3 of its final value. The pulse runs from VDD
* back at 1.62 V to the next release, which comes first for a release within
* the dip, so such a glitch gives a negative pulse.
tran 10n 495u 0 20n
meas tran supply find v(vdd) at=9u >> dips.txt
let floor = 0.3*supply
let count = 0
let t_start = 10e-6
foreach length 1 1 1 1 1 10 10 10 10 10 100 100 100
  let t_up = t_start + (1 + $length)*1e-6
  let t_next = t_up + 9e-6
  meas tran t_back when v(good)=0 rise=1 from=$&t_start to=$&t_next >> dips.txt
  meas tran level find v(above) at=$&t_back >> dips.txt
  let inside = (time ge t_start) * (time le t_back)
  let bottom = vecmin(v(vdd) + 10*(1 - inside))
  let lowest = vecmin(v(above) + 10*(1 - inside*(v(vdd) ge floor)))
  unlet t_low_end
  if level lt 0
    meas tran t_low_end when v(above)=0 rise=1 from=$&t_back to=$&t_next >> dips.txt
  else
    if lowest lt 0
      meas tran t_low_end when v(above)=0 rise=last from=$&t_start to=$&t_back >> dips.txt
    end
  end
  if (level lt 0) or (lowest lt 0)
    let pulse = (t_low_end - t_back)*1e6
    echo "dip to $&bottom V for $length us: POR_N low for $&pulse us after VDD is back" >> dips.txt
    if count eq 0
      let dip_pulse_us = pulse
      let dip_shallowest_v = bottom
    end
    if pulse lt dip_pulse_us
      let dip_pulse_us = pulse
    end
    if bottom gt dip_shallowest_v
      let dip_shallowest_v = bottom
    end
    let count = count + 1
  else
    echo "dip to $&bottom V for $length us: POR_N stays high" >> dips.txt
  end
  let t_start = t_next
end
print dip_pulse_us
print dip_shallowest_v
.endc
.end
