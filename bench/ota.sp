ota: hokdet_ota alone, loaded as in the channel; DC gain, systematic offset, supply current
* Rows: ota_gain (a0_db), ota_offset (vos_abs_mv), ota_current (i_ua).
* Loads on OUT as the channel has them: C2 (a 100 fF cap_cmim unit) in series with the 1 pF detector
* and the OTA's own input (taken as 0.5 pF, about its gate capacitance seen from SUM), the two real
* comparators (hokdet_comp: comp_up INP = OUT, comp_dn INN = OUT) and the AMP wire estimate.
* DC: OUT tied to INN through 1 TH, INN to ground through 1 F: a follower at DC, open at 1 mHz.
*   vos_abs_mv = |V(OUT) - V(INP)| at the follower's operating point (output at VREF = 1.0 V).
*   a0_db = 20 log10 |V(OUT) / (V(INP) - V(INN))| at 1 mHz, with the signal on INP.
*   i_ua = current into the OTA's VDD pin, its IB diode included (the 2 uA bias sink returns through it).
.include $ROOT/spice/hokdet_ota.spice
.include $ROOT/spice/hokdet_comp.spice
vvdd vdd 0 {vdd}
* the OTA's own supply pin, for its current
vdd_ota vdd vdd_ota 0
* references as bench DAC outputs: 1 kOhm with 10 nF
vref_s vref_s 0 dc 1.0 ac 1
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
xota vdd_ota 0 vref inn out ib hokdet_ota
* DC feedback, open at AC
lfb out inn 1e12
cbig inn 0 1
* C2 in series with the detector and the OTA input
xc2 out sx cap_cmim w=8.11u l=8.11u
csx sx 0 1.5p
* DC path for the series node only (1 TOhm)
rsx sx 0 1T
* estimate: AMP route to the two comparators
xcpa out 0 cparasitic c=15f
xcup vdd 0 out vh cup ibu hokdet_comp
xcdn vdd 0 vl out cdn ibd hokdet_comp
.control
op
let vos = v(out) - v(vref)
let vos_abs_mv = 1000*abs(vos)
let i_ua = 1e6*i(vdd_ota)
print vos_abs_mv i_ua
if abs(v(out) - 1.0) > 0.01
  echo "ERROR: follower output not at VREF"
  quit 1
end
ac lin 1 1m 1m
let a0 = abs(v(out)/(v(vref)-v(inn)))
let a0_db = 20*log10(a0)
print a0_db
.endc
.end
