i50: reset settling and pulse rate at +-50 nA, whole channel on transistors
* Rows: reset_settle (t_settle_ns), rate_50n (f_mhz), reset_settle_stretch.
* For each reset k (the 3rd to the 8th after I_in steps on at t_on, once the rate is steady): from RST's rising edge
* to V_amp's last entry into VREF(pin) +- 2 mV before RST falls. A reset at whose falling edge V_amp
* is outside the band fails the run. t_settle_ns is the worst over resets and both signs; f_mhz is
* the rate of the slower sign over the same pulses.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u iin_a=50n
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} {iin_a})
xch vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(xch.rst) v(xch.amp) v(vref) v(vdd) v(up) v(dn)
.control
set worst_text = 0
set slow_text = 1e9
foreach sign 1 2
  if $sign = 2
    alterparam iin_a=-50n
    reset
  end
  tran 1n 12u uic
  let worst_ns = $worst_text
  let slow_mhz = $slow_text
  meas tran vdd_end find v(vdd) at=11.5u
  let th = vdd_end/2
  let dev = abs(v(xch.amp)-v(vref))
  foreach k 3 4 5 6 7 8
    meas tran t_r when v(xch.rst)=$&th rise=$k from=4u
    meas tran t_f when v(xch.rst)=$&th fall=1 from=$&t_r
    meas tran t_in when dev=2m fall=last from=$&t_r to=$&t_f
    meas tran dev_end find dev at=$&t_f
    if dev_end > 2m
      echo "Error: V_amp is outside VREF +- 2 mV when reset $k of run $sign ends"
    end
    let t_ns = 1e9*(t_in-t_r)
    if t_ns > worst_ns
      let worst_ns = t_ns
    end
  end
  meas tran t3 when v(xch.rst)=$&th rise=3 from=4u
  meas tran t8 when v(xch.rst)=$&th rise=8 from=4u
  let f = 5/(t8-t3)/1e6
  echo "rate of run $sign: $&f MHz"
  if f < slow_mhz
    let slow_mhz = f
  end
  set worst_text = "$&worst_ns"
  set slow_text = "$&slow_mhz"
end
let t_settle_ns = $worst_text
let f_mhz = $slow_text
print t_settle_ns f_mhz
.endc
.end
