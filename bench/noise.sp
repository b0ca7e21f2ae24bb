noise: input-referred noise of the core with the 1 pF detector: integrating noise and the reset term
* Row: noise (irn_e): an estimate from .noise plus the reset term (ngspice has no periodic noise
* analysis and its devices are silent in transient).
* The core with both real comparators on AMP, AMP joined to FB as in the channel, the 1 pF detector
* and the clamp on SUM, biased by hokdet_bias from I_REF. Two states, each from its own operating
* point:
* - integrating: reset open (RST = RSTF = 0, RSTB = VDD, each through 1 kOhm); DC point from a
*   noiseless 10 GOhm bench resistor FB to SUM (review DR7): the deck stops with no figure unless
*   V_amp sits within 5 mV of VREF. .noise at V_amp from 1 kHz to 1 GHz (every device of the core,
*   the comparators' kickback, the bias and the reference resistor), integrated; times C2 it is the
*   charge noise of the integrating state, ota_e.
* - reset: RST = RSTF = VDD, RSTB = 0, the OTA in unity feedback through the reset gates. .noise at
*   SUM from 1 kHz to 1 GHz: the noise that the reset freezes on the summing node when it opens (the
*   reset gates' thermal noise and the OTA's own, band-limited by the loop). Times C_SUM it is the
*   reset term, reset_e (review R3).
* C_SUM, the summing node's whole capacitance: C_det plus what a replica core shows at its SUM at the
*   operating point (C2, the OTA's input, the reset gates' junctions, the clamp and the strays). The
*   replica is a second hokdet_core and hokdet_clamp with its own hokdet_bias, its AMP and FB held at
*   VREF's level and its SUM driven by a source at that level with a 10 kHz signal: the OTA sits at
*   its working point with VREF still, as when the reset opens, so the input pair's tail moves as it
*   does for a differential step. C_SUM = C_det + |i(vsum_r)|/(2 pi f v). (A signal on VREF instead moves the
*   pair in common mode and misses most of its gate capacitance.)
* C2 is taken at the corner from a bench replica of the array's unit (same cap_cmim, 8.11 x 8.11 um).
* irn_e = sqrt(ota_e^2 + reset_e^2). ktc_e, sqrt(k T C_SUM)/q, is printed beside reset_e for scale.
* Operating point while integrating: through the 10 GOhm path alone, V_amp = V_SUM + 10 GOhm * I_SUM,
* and the simulator resolves the summing node's current to about 5 fA, so V_amp carries about +-50 uV
* of numerical scatter; on the extracted core the point converged or not by chance, at one corner or
* another (design failures). A 1e9 H bench inductor in parallel with the resistor
* gives the operating point a DC path of 0 Ohm (the point is then the reset state's, V_amp = V_SUM),
* while at 1 kHz, the lowest frequency of every AC and noise run, its 6.3 TOhm is 600 times the
* resistor's 10 GOhm: the AC and noise runs see the resistor. It is ideal and makes no noise.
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
* reset open, through the one-shot's driver impedance (about 1 kOhm)
vrst rst_s 0 0
rrst rst_s rst 1k
vrstb rstb_s 0 {vdd}
rrstb rstb_s rstb 1k
vrstf rstf_s 0 0
rrstf rstf_s rstf 1k
* detector: 1 pF; the input source for .noise carries no current
cdet sum 0 1p
iin 0 sum dc 0 ac 1
xcore vdd 0 vref sum amp amp rst rstb rstf ib hokdet_core
* the clamp on SUM, as the channel joins it
xclamp sum vref vdd 0 hokdet_clamp
* DC path FB to SUM, noiseless (review DR7)
rdc amp sum 10G noisy=0
* DC-only path for the operating point (see above)
ldc amp sum 1e9
xcup vdd 0 amp vh cup ibu hokdet_comp
xcdn vdd 0 vl amp cdn ibd hokdet_comp
* C_SUM replica (see above): its own bias, every node held by ideal bench sources, so it adds no
* noise to the main circuit's V_amp or SUM
iiref_r vdd iref_r 1u
riref_r vdd iref_r 1G
xbias_r vdd 0 iref_r ib_r vdd vdd vdd hokdet_bias
vref_r vref_r 0 1.0
vfb_r fb_r 0 1.0
vsum_r sum_r 0 dc 1.0 ac 0
vrst_r rst_r 0 0
vrstb_r rstb_r 0 {vdd}
vrstf_r rstf_r 0 0
xcore_r vdd 0 vref_r sum_r fb_r fb_r rst_r rstb_r rstf_r ib_r hokdet_core
xclamp_r sum_r vref_r vdd 0 hokdet_clamp
* C2 replica, to read the unit's capacitance at the corner
vc2 nc2 0 dc 0 ac 1
xc2r nc2 0 cap_cmim w=8.11u l=8.11u
.control
* integrated noise in V rms, not V^2
unset sqrnoise
* 1e16 Ohm from every node to ground (0.1 fA at 1 V, 0.001 mV at V_amp through 10 GOhm, noise
* negligible), in both states.
option rshunt=1e16
op
let dv = abs(v(amp) - v(vref))
if dv > 5e-3
  echo "ERROR: V_amp is not within 5 mV of VREF at the operating point"
  print v(amp) v(vref)
  quit 1
end
let tk = @rdc[temp] + 273.15
let vdd_v = v(vdd)
set vdd_text = "$&vdd_v"
* C2 and C_SUM from their replicas, the two replica sources alone driving
alter @iin[acmag] = 0
alter @vsum_r[acmag] = 1
ac lin 1 10k 10k
let c2_ff = real(abs(i(vc2))/(2*pi*1e4))*1e15
let c_sum_ff = @cdet[capacitance]*1e15 + real(abs(i(vsum_r))/(2*pi*1e4))*1e15
alter @vsum_r[acmag] = 0
alter @iin[acmag] = 1
noise v(amp) iin dec 20 1k 1g
setplot noise2
let v_amp_uv = 1e6*onoise_total
* the reset state: the same circuit with the reset gates closed
setplot const
alter vrst dc = $vdd_text
alter vrstf dc = $vdd_text
alter vrstb dc = 0
op
let dvr = abs(v(amp) - v(vref))
if dvr > 5e-3
  echo "ERROR: V_amp is not within 5 mV of VREF in reset"
  print v(amp) v(vref)
  quit 1
end
noise v(sum) iin dec 20 1k 1g
setplot noise4
let v_sum_reset_uv = 1e6*onoise_total
let q = 1.602176634e-19
let kb = 1.380649e-23
let c2 = ac1.c2_ff*1e-15
let csum = ac1.c_sum_ff*1e-15
let ota_e = noise2.onoise_total*c2/q
let reset_e = onoise_total*csum/q
let ktc_e = sqrt(kb*op1.tk*csum)/q
let irn_e = sqrt(ota_e^2 + reset_e^2)
let c2_ff = ac1.c2_ff
let c_sum_ff = ac1.c_sum_ff
let v_amp_uv = noise2.v_amp_uv
* V_amp - VREF at each state's operating point (the 5 mV check's margin)
let dvamp_int_mv = 1e3*(op1.v(amp) - op1.v(vref))
let dvamp_reset_mv = 1e3*(op2.v(amp) - op2.v(vref))
print v_amp_uv v_sum_reset_uv c2_ff c_sum_ff ota_e reset_e ktc_e irn_e dvamp_int_mv dvamp_reset_mv
.endc
.end
