startup: from the supply ramp to an integrating channel
* Row: startup (t_ready_us).
* VDD, DVDD and the references ramp from 0 in 10 us; SUM starts at 0 V, no input current. The
* one-shot's state latches (PU, PD) are started each way by their initial condition: run 1 both
* reset (0 V), run 2 both set (1.5 V at the start of the ramp, as latches that woke up set).
* t_ready is the time from the ramp's end until RST has fallen for the last time and V_amp has
* entered VREF +- 5 mV for the last time; a run that ends with RST high or V_amp outside the band
* fails. t_ready_us is the worse of the two runs.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_ramp=10u latch0=0
iin 0 sum 0
xch vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.ic v(xch.xos.pu)={latch0} v(xch.xos.pd)={latch0}
.save v(xch.rst) v(xch.amp) v(vref) v(vdd)
.control
set worst_text = 0
foreach run 1 2
  if $run = 2
    alterparam latch0=1.5
    reset
  end
  tran 20n 40u uic
  let worst = $worst_text
  meas tran vdd_end find v(vdd) at=39u
  let th = vdd_end/2
  let dev = abs(v(xch.amp)-v(vref))
  meas tran t_fall when v(xch.rst)=$&th fall=last
  meas tran t_band when dev=5m fall=last
  meas tran rst_end find v(xch.rst) at=39.9u
  meas tran dev_end find dev at=39.9u
  if rst_end > th
    echo "Error: RST is still high at the end of run $run"
  end
  if dev_end > 5m
    echo "Error: V_amp is outside VREF +- 5 mV at the end of run $run"
  end
  let t_ready = t_fall
  if t_band > t_fall
    let t_ready = t_band
  end
  let t_us = (t_ready - 10u)*1e6
  if t_us < 0
    let t_us = 0
  end
  echo "run $run: t_ready $&t_us us"
  if t_us > worst
    let worst = t_us
  end
  set worst_text = "$&worst"
end
let t_ready_us = $worst_text
print t_ready_us
.endc
.end
