supply: a fast 50 mV supply step while integrating at 1 nA (review R5)
* Rows: supply_step_resets (resets_extra), supply_step_period (period_err_pct).
* The whole channel from a supply ramp, -1 nA into SUM from t_on (V_amp rises: UP pulses, a period of
* about 20 us). VDD steps by +50 mV in 10 ns at t_step1 (inside the second whole period) and back by
* -50 mV in 10 ns at t_step2 (inside the third). VDD couples into SUM through the OTA (about
* 22 fF/V, design failures), and the power-on reset senses VDD's slope: a step must fire no reset and
* move the period that holds it by at most 1 % (the architecture's robustness line).
* resets_extra: RST rises after t_on less the UP pulses: every reset should be an UP pulse, so a
*   power-on reset that fires or a DN pulse (the wrong sign) counts, over the whole run after t_on.
* period_err_pct: the periods that hold the steps (pulse 2 to 3 and 3 to 4) against the period
*   before (pulse 1 to 2), the larger error in %. The run fails unless each step lies inside the
*   period that it is measured in, at least 2 us from either pulse.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u dv_step=50m t_step1=52u t_step2=72u
.csparam ts1={t_step1}
.csparam ts2={t_step2}
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} -1n)
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(xch.rst) v(vdd)
.control
tran 20n 95u uic
meas tran vdd_end find v(vdd) at=94u
let th = 0.5*vdd_end
meas tran tp1 when v(up)=$&th rise=1 from=4u
meas tran tp2 when v(up)=$&th rise=2 from=4u
meas tran tp3 when v(up)=$&th rise=3 from=4u
meas tran tp4 when v(up)=$&th rise=4 from=4u
if (ts1 - tp2 < 2u) | (tp3 - ts1 < 2u) | (ts2 - tp3 < 2u) | (tp4 - ts2 < 2u)
  echo "ERROR: a supply step does not lie inside the period that it is measured in"
  print tp1 tp2 tp3 tp4
  quit 1
end
let p_ref = tp2 - tp1
let e_up = 100*abs((tp3 - tp2)/p_ref - 1)
let e_dn = 100*abs((tp4 - tp3)/p_ref - 1)
let period_err_pct = max(e_up, e_dn)
let n = length(time)
let after = time[1,n-1] gt 4u
let r = v(xch.rst) gt th
let u = v(up) gt th
let d = v(dn) gt th
let n_rst = mean(((r[1,n-1] - r[0,n-2]) gt 0.5)*after)*(n-1)
let n_up = mean(((u[1,n-1] - u[0,n-2]) gt 0.5)*after)*(n-1)
let n_dn = mean(((d[1,n-1] - d[0,n-2]) gt 0.5)*after)*(n-1)
let resets_extra = n_rst - n_up
print tp1 tp2 tp3 tp4 e_up e_dn n_rst n_up n_dn
print resets_extra period_err_pct
.endc
.end
