stb: phase margin of the core's loop, reset closed and reset open (integrating)
* Rows: pm_reset (pm_reset_deg), pm_integrate (pm_int_deg).
* The core with the 1 pF detector and the clamp on SUM and both real comparators on AMP; loop broken
* between AMP and FB by Tian's method: probe source vpr (AMP to FB) and current source ipr (into AMP), two
* AC runs; T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), v = V(AMP), i = I(vpr), 1 = voltage run,
* 2 = current run (checked against an analytic loop: error below 1e-8).
* DC path while integrating: a noiseless 10 GOhm bench resistor from FB to SUM (review DR7); each
* state's operating point must put V_amp within 5 mV of VREF, or the deck stops with no figure.
* Operating point while integrating: through the 10 GOhm path alone, V_amp = V_SUM + 10 GOhm * I_SUM,
* and the simulator resolves the summing node's current to about 5 fA, so V_amp carries about +-50 uV
* of numerical scatter; on the extracted core the point converged or not by chance, at one corner or
* another (design failures). A 1e9 H bench inductor in parallel with the resistor
* gives the operating point a DC path of 0 Ohm (the point is then the reset state's, V_amp = V_SUM),
* while at 1 kHz, the lowest frequency of every AC and noise run, its 6.3 TOhm is 600 times the
* resistor's 10 GOhm: the AC and noise runs see the resistor. It is ideal and makes no noise.
* pm = 180 + phase(T) at |T| = 1 (phase unwrapped, 0 at DC); the loop must cross unity once, falling.
.include $ROOT/spice/hokdet_core.spice
.include $ROOT/spice/hokdet_comp.spice
.include $ROOT/spice/hokdet_clamp.spice
vvdd vdd 0 {vdd}
* references as bench DAC outputs: 1 kOhm with 10 nF
vref_s vref_s 0 1.0
rref vref_s vref 1k
cref vref 0 10n
vvh_s vh_s 0 1.2
rvh vh_s vh 1k
cvh vh 0 10n
vvl_s vl_s 0 0.8
rvl vl_s vl 1k
cvl vl 0 10n
* bias: hokdet_bias from I_REF (1 uA pushed from VDD, 1 GOhm in parallel), as in the channel; its
* one-shot output IT held by the one-shot's diode device
.include $ROOT/spice/hokdet_bias.spice
iiref vdd iref 1u
riref vdd iref 1G
xbias vdd 0 iref ib ibu ibd it hokdet_bias
xd_it it it vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* reset lines: DC levels through the one-shot's driver impedance (about 1 kOhm); reset closed first
vrst rst_s 0 {vdd}
rrst rst_s rst 1k
vrstb rstb_s 0 0
rrstb rstb_s rstb 1k
vrstf rstf_s 0 {vdd}
rrstf rstf_s rstf 1k
* detector: the collecting electrode, 1 pF
cdet sum 0 1p
xcore vdd 0 vref sum amp fb rst rstb rstf ib hokdet_core
* the clamp on SUM, as the channel joins it
xclamp sum vref vdd 0 hokdet_clamp
* DC path FB to SUM, noiseless (review DR7)
rdc fb sum 10G noisy=0
* DC-only path for the operating point (see above)
ldc fb sum 1e9
* loop break: Tian's probe
vpr amp fb dc 0 ac 1
ipr 0 amp dc 0 ac 0
xcup vdd 0 amp vh cup ibu hokdet_comp
xcdn vdd 0 vl amp cdn ibd hokdet_comp
.control
* 1e16 Ohm from every node to ground (0.1 fA at 1 V, 0.001 mV at V_amp through 10 GOhm, noise
* negligible), in both states.
option rshunt=1e16
* ---- state 1: reset closed (ac1, ac2); state 2: reset open (ac3, ac4) ----
op
let dv = abs(v(amp) - v(vref))
if dv > 5e-3
  echo "ERROR: reset closed: V_amp is not within 5 mV of VREF at the operating point"
  print v(amp) v(vref)
  quit 1
end
alter vpr ac = 1
alter ipr ac = 0
ac dec 40 1k 10g
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 1k 10g
let vdd_now = op1.v(vdd)
alter vrst dc = 0
alter vrstb dc = $&vdd_now
alter vrstf dc = 0
op
let dv = abs(v(amp) - v(vref))
if dv > 5e-3
  echo "ERROR: reset open: V_amp is not within 5 mV of VREF at the operating point"
  print v(amp) v(vref)
  quit 1
end
alter vpr ac = 1
alter ipr ac = 0
ac dec 40 1k 10g
alter vpr ac = 0
alter ipr ac = 1
ac dec 40 1k 10g
* ---- loop gains (in plot ac4) ----
let t_rst = -1/(1 - 1/(2*(ac1.i(vpr)*ac2.v(amp) - ac1.v(amp)*ac2.i(vpr)) + ac1.v(amp) + ac2.i(vpr)))
let t_int = -1/(1 - 1/(2*(ac3.i(vpr)*ac4.v(amp) - ac3.v(amp)*ac4.i(vpr)) + ac3.v(amp) + ac4.i(vpr)))
let pm_out = vector(2)
let fc_out = vector(2)
let a_dc = vector(2)
let k = 0
while k < 2
  if k = 0
    let tt = t_rst
  else
    let tt = t_int
  end
  let mg = db(tt)
  let ph = 180/pi*cph(tt)
  let n = length(mg)
  let ncross = 0
  let i = 1
  while i < n
    if mg[i-1] >= 0
      if mg[i] < 0
        let ncross = ncross + 1
        let f = mg[i-1]/(mg[i-1] - mg[i])
        let pm_out[k] = 180 + ph[i-1] + f*(ph[i] - ph[i-1])
        let fc_out[k] = real(frequency[i-1]) + f*real(frequency[i] - frequency[i-1])
      end
    end
    if mg[i-1] < 0
      if mg[i] >= 0
        let ncross = ncross + 1
      end
    end
    let i = i + 1
  end
  let a_dc[k] = mg[0]
  if ncross <> 1
    echo "ERROR: the loop gain crosses unity $&ncross times (state $&k)"
    quit 1
  end
  let k = k + 1
end
let pm_reset_deg = pm_out[0]
let pm_int_deg = pm_out[1]
let fc_reset_mhz = fc_out[0]/1e6
let fc_int_mhz = fc_out[1]/1e6
let t0_reset_db = a_dc[0]
let t0_int_db = a_dc[1]
* V_amp - VREF at each state's operating point (the 5 mV check's margin)
let dvamp_reset_mv = 1e3*(op1.v(amp) - op1.v(vref))
let dvamp_int_mv = 1e3*(op2.v(amp) - op2.v(vref))
print pm_reset_deg pm_int_deg fc_reset_mhz fc_int_mhz t0_reset_db t0_int_db dvamp_reset_mv dvamp_int_mv
.endc
.end
