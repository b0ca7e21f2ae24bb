leak: total leakage into SUM of the channel's devices, injector and clamp included (second plan review, case 2)
* Rows: sum_leak_hot, sum_leak_typ (i_leak_fa), sum_leak_gmin (gmin_fa).
* The blocks on SUM as the channel joins them, in the integrating state: SUM held at VREF by a bench
* source, whose current is the leakage; AMP (= FB) swept over the integrating range 0.8 to 1.2 V, so
* the open reset gate's channel leakage counts too. The reset gate, finisher and injector lines are
* held at their idle levels by bench sources (the one-shot and shifters idle). i_leak_fa is the
* largest magnitude over the sweep. gmin_fa is the part of it that the simulator's gmin (as the
* configuration sets it for every bench) makes: the difference against a run with gmin at 1e-18 S.
* i_gross_fa: the three blocks on SUM (the core, the injector, the clamp) each have their own bench
* source, and the gross leakage is the sum of their magnitudes, the largest over the sweep, so that a
* current of one sign cannot hide another of the other sign (review R7). Within the core, its own
* devices' currents are netted at its SUM pin.
.include $ROOT/spice/hokdet_core.spice
.include $ROOT/spice/hokdet_injector.spice
.include $ROOT/spice/hokdet_comp.spice
.include $ROOT/spice/hokdet_bias.spice
.include $ROOT/spice/hokdet_clamp.spice
vvdd vdd 0 {vdd}
vref vref 0 1.0
vvh vh 0 1.2
vvl vl 0 0.8
iiref vdd iref 1u
riref vdd iref 1G
vsum vref sum 0
vsum_core sum sum_core 0
vsum_inj sum sum_inj 0
vsum_clamp sum sum_clamp 0
vamp amp 0 1.0
vrst rst 0 0
vrstb rstb 0 {vdd}
vrstf rstf 0 0
vstb stb 0 0
vpol pol 0 0
xbias vdd 0 iref ib_ota ib_cup ib_cdn it hokdet_bias
xcore vdd 0 vref sum_core amp amp rst rstb rstf ib_ota hokdet_core
xcup vdd 0 amp vh cup ib_cup hokdet_comp
xcdn vdd 0 vl amp cdn ib_cdn hokdet_comp
* the one-shot's timing input, idle: IT is sunk by the bias; hold it as the one-shot's diode would
xit_load it it vdd vdd sg13_hv_pmos w=1u l=2u
xinj vdd 0 vref sum_inj stb pol hokdet_injector
xclamp sum_clamp vref vdd 0 hokdet_clamp
.control
dc vamp 0.8 1.2 0.05
let i_fa = 1e15*abs(i(vsum))
let i_leak_fa = vecmax(i_fa)
let i_gross = 1e15*(abs(i(vsum_core)) + abs(i(vsum_inj)) + abs(i(vsum_clamp)))
let i_gross_fa = vecmax(i_gross)
let i_core_fa = vecmax(1e15*abs(i(vsum_core)))
let i_inj_fa = vecmax(1e15*abs(i(vsum_inj)))
let i_clamp_fa = vecmax(1e15*abs(i(vsum_clamp)))
print i_core_fa i_inj_fa i_clamp_fa i_gross_fa
let i_mid_a = i(vsum)[4]
set i_mid_text = "$&i_mid_a"
print i_leak_fa
option gmin=1e-18
dc vamp 0.8 1.2 0.05
let i_small = i(vsum)[4]
let i_kept = $i_mid_text
let gmin_fa = 1e15*abs(i_kept - i_small)
print gmin_fa
.endc
.end
