noise: input-referred noise of the core with the 1 pF detector, reset open (integrating)
* Row: noise (irn_e).
* The core with both real comparators on AMP, AMP joined to FB as in the channel, the reset open
* (RST = RSTF = 0, RSTB = VDD through 1 kOhm), the 1 pF detector on SUM; DC point from a noiseless
* 10 GOhm bench resistor FB to SUM (review DR7): the deck stops with no figure unless V_amp sits
* within 5 mV of VREF at the operating point.
* .noise at V_amp from 1 kHz to 1 GHz (every device of the core, the comparators' kickback and the
* reference resistor), integrated to v_amp_rms; times C2 it is the OTA's charge noise ota_e.
* The reset's kTC is not in .noise (ngspice has no periodic noise analysis): it is added in
* quadrature as an estimate, ktc_e = sqrt(k T (C2 + C_det)) / q at the corner's temperature.
* irn_e = sqrt(ota_e^2 + ktc_e^2): an estimate from .noise plus the reset kTC.
* C2 is taken at the corner from a bench replica of the array's unit (same cap_cmim, 8.11 x 8.11 um).
.include $ROOT/spice/hokdet_core.spice
.include $ROOT/spice/hokdet_comp.spice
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
* DC path FB to SUM, noiseless (review DR7)
rdc amp sum 10G noisy=0
xcup vdd 0 amp vh cup ibu hokdet_comp
xcdn vdd 0 vl amp cdn ibd hokdet_comp
* C2 replica, to read the unit's capacitance at the corner
vc2 nc2 0 dc 0 ac 1
xc2r nc2 0 cap_cmim w=8.11u l=8.11u
.control
* integrated noise in V rms, not V^2
unset sqrnoise
* The integrating state's operating point (10 GOhm DC path, comparators saturated) does not always
* converge by gmin or source stepping; 1e16 Ohm from every node to ground (0.1 fA at 1 V, 0.001 mV
* at V_amp through 10 GOhm, noise negligible) makes it converge. The V_amp check below still holds.
option rshunt=1e16
op
let dv = abs(v(amp) - v(vref))
if dv > 5e-3
  echo "ERROR: V_amp is not within 5 mV of VREF at the operating point"
  print v(amp) v(vref)
  quit 1
end
let tk = @rdc[temp] + 273.15
ac lin 1 1meg 1meg
let c2 = abs(i(vc2))/(2*pi*1e6)
let c2_ff = real(c2)*1e15
noise v(amp) iin dec 20 1k 1g
setplot noise2
let v_amp_uv = 1e6*onoise_total
let q = 1.602176634e-19
let kb = 1.380649e-23
let ota_e = onoise_total*ac1.c2_ff*1e-15/q
let ktc_e = sqrt(kb*op1.tk*(ac1.c2_ff*1e-15 + 1e-12))/q
let irn_e = sqrt(ota_e^2 + ktc_e^2)
let c2_ff = ac1.c2_ff
print v_amp_uv c2_ff ota_e ktc_e irn_e
.endc
.end
