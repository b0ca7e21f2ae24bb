startup: from the supply ramp to an integrating channel
* Rows: startup (t_ready_us), startup_refs (t_ready_refs_us).
* VDD, DVDD and I_REF ramp from 0 in 10 us; SUM starts at 0 V, no input current. Runs 1 and 2 have
* the references present from the start (a DAC supplied apart from the channel); the one-shot's
* state latches (PU, PD) are started each way by their initial condition: run 1 both reset (0 V),
* run 2 both set (1.5 V at the start of the ramp, as latches that woke up set).
* t_ready is the time from the ramp's end until RST has fallen for the last time and V_amp has
* entered VREF +- 5 mV for the last time; a run that ends with RST high or V_amp outside the band
* fails. t_ready_us is the worse of runs 1 and 2.
* Run 3 ramps the references with VDD from 0 V (their DAC supplied with the channel), latches reset
* (review R7). Each reference is 1 kOhm and 10 nF, so VREF lags the ramp and settles with a 10 us
* time constant; while it moves, the detector's 1 pF draws C_det dVREF/dt through the virtual ground
* and the channel fires pulses for it, as it should; what arrived since the last pulse stays on C2
* (up to the 20 fC of a pulse), so V_amp ends anywhere between the thresholds, not at VREF.
* t_ready_refs is therefore taken from the time VREF has settled within 0.2 mV of its level until
* RST has fallen for the last time (0 if that came first); the run fails unless VREF has settled,
* RST is down and V_amp lies inside VREF +- 0.2 V at the end, and v_amp_left_mv reports where.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_ramp=10u latch0=0
iin 0 sum 0
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.ic v(xch.xos.pu)={latch0} v(xch.xos.pd)={latch0}
.save v(xch.rst) v(xch.amp) v(vref) v(vdd)
.control
set worst_text = 0
foreach run 1 2 3
  if $run = 2
    alterparam latch0=1.5
    reset
  end
  if $run = 3
    alterparam latch0=0
    alterparam ref_ramp=1
    reset
  end
  if $run < 3
    tran 20n 40u uic
    let t_last = 39.9u
  else
    tran 20n 150u uic
    let t_last = 149.9u
  end
  let worst = $worst_text
  meas tran vdd_end find v(vdd) at=$&t_last
  let th = vdd_end/2
  let dev = abs(v(xch.amp)-v(vref))
  meas tran t_fall when v(xch.rst)=$&th fall=last
  meas tran t_band when dev=5m fall=last
  meas tran rst_end find v(xch.rst) at=$&t_last
  meas tran dev_end find dev at=$&t_last
  if rst_end > th
    echo "Error: RST is still high at the end of run $run"
    quit 1
  end
  if $run < 3
    if dev_end > 5m
      echo "Error: V_amp is outside VREF +- 5 mV at the end of run $run"
      quit 1
    end
  else
    if dev_end > 0.2
      echo "Error: V_amp is outside VREF +- 0.2 V at the end of run 3"
      quit 1
    end
  end
  let t_ready = t_fall
  if t_band > t_fall
    let t_ready = t_band
  end
  if $run < 3
    let t_us = (t_ready - 10u)*1e6
    if t_us < 0
      let t_us = 0
    end
    echo "run $run: t_ready $&t_us us"
    if t_us > worst
      let worst = t_us
    end
    set worst_text = "$&worst"
  else
    let devref = abs(v(vref) - 1.0)
    meas tran ref_end find devref at=$&t_last
    if ref_end > 0.2m
      echo "Error: VREF has not settled within 0.2 mV by the end of run 3"
      quit 1
    end
    meas tran t_set when devref=0.2m fall=last
    let t_ready_refs_us = (t_fall - t_set)*1e6
    let v_amp_left_mv = dev_end*1e3
    print v_amp_left_mv
    if t_ready_refs_us < 0
      let t_ready_refs_us = 0
    end
    let t_set_us = t_set*1e6
    echo "run 3: VREF settled at $&t_set_us us, t_ready after it $&t_ready_refs_us us"
  end
end
let t_ready_us = $worst_text
print t_ready_us t_ready_refs_us
.endc
.end
