q1n: charge per pulse at +1 nA and -1 nA, whole channel on transistors
* Rows: q_per_pulse, q_per_pulse_mc (q_fc), function_typ (q_err_pct).
* Each sign is its own run from a supply ramp: I_in steps on at t_on, and q = |I_in| x the mean period
* over the first three pulses after t_on (two whole periods; pulses that the power-up fires, before
* t_on, are not counted). The run is 100 us long, so a first pulse as late as about 55 us still has
* its third inside: the power-on reset can release before the core settles (review R11; at ss_cold,
* mismatch sample 5, it left V_amp 85 mV above VREF and the first DN pulse came at 36 us).
* +1 nA is conventional current into SUM: V_amp falls and fires DN; -1 nA fires UP.
* q_fc is the sign farther from 20 fC; q_err_pct its error in % of 20 fC. A pulse of the other sign
* after t_on fails the run.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u iin_a=1n
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} {iin_a})
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(vdd)
.control
tran 20n 100u uic
meas tran vdd_end find v(vdd) at=99u
let th = vdd_end/2
meas tran tdn1 when v(dn)=$&th rise=1 from=4u
meas tran tdn3 when v(dn)=$&th rise=3 from=4u
let n = length(time)
let hw = v(up) gt th
let ew = (hw[1,n-1] - hw[0,n-2]) gt 0.5
let aw = time[1,n-1] gt 4u
let n_wrong = mean(ew*aw)*(n-1)
if n_wrong > 0.5
  echo "Error: UP pulses (the wrong sign) after t_on in the +1 nA run: $&n_wrong"
  quit 1
end
let q_dn = 1e15*1e-9*(tdn3-tdn1)/2
print q_dn
set q_dn_text = "$&q_dn"
alterparam iin_a=-1n
reset
tran 20n 100u uic
meas tran vdd_end2 find v(vdd) at=99u
let th2 = vdd_end2/2
meas tran tup1 when v(up)=$&th2 rise=1 from=4u
meas tran tup3 when v(up)=$&th2 rise=3 from=4u
let n = length(time)
let hw = v(dn) gt th2
let ew = (hw[1,n-1] - hw[0,n-2]) gt 0.5
let aw = time[1,n-1] gt 4u
let n_wrong = mean(ew*aw)*(n-1)
if n_wrong > 0.5
  echo "Error: DN pulses (the wrong sign) after t_on in the -1 nA run: $&n_wrong"
  quit 1
end
let q_up = 1e15*1e-9*(tup3-tup1)/2
print q_up
let q_dn_kept = $q_dn_text
let e_up = 100*abs(q_up-20)/20
let e_dn = 100*abs(q_dn_kept-20)/20
if e_up > e_dn
  let q_fc = q_up
  let q_err_pct = e_up
else
  let q_fc = q_dn_kept
  let q_err_pct = e_dn
end
print q_fc q_err_pct
.endc
.end
