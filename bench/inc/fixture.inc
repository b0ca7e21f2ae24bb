* The bench around one hokdet channel: supplies, references, I_REF and the detector.
* Included by the channel benches. Supplies follow the corner: {vdd} and {dvdd}.
* References: each a DAC output, 1 kOhm with 10 nF to ground, as the architecture's bench states. They
* are present from the start (the DAC is supplied apart from the channel): with 10 us in their RC, a
* reference ramped with VDD would still be settling tens of us later. VDD, DVDD and I_REF ramp.
* Power-up is a real start-up: the decks run their transients with uic, from every node at 0 V
* (VDD is 0 V then) and the reference capacitors at their levels, so no operating point is guessed.
* I_REF: 1 uA from a current source with 1 GOhm in parallel (review DR6).
* Detector: the collecting electrode, 1 pF to ground; its leakage is part of I_in.
* Two options that decks set after this file (a later .param wins): ref_ramp = 1 ramps the references
* with VDD from 0 V (their DAC supplied with the channel), and a supply step: VDD moves by dv_step
* in 10 ns at t_step1 and back at t_step2 (defaults far beyond any run: no step).
.param t_ramp=2u ref_ramp=0 dv_step=0 t_step1=1 t_step2=2
vvdd vdd 0 pwl(0 0 {t_ramp} {vdd} {t_step1} {vdd} {t_step1+10n} {vdd+dv_step} {t_step2} {vdd+dv_step}
+ {t_step2+10n} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})
vref_s vref_s 0 pwl(0 {1.0*(1-ref_ramp)} {t_ramp} 1.0)
rref vref_s vref 1k
cref vref 0 10n ic={1.0*(1-ref_ramp)}
vvh_s vh_s 0 pwl(0 {1.2*(1-ref_ramp)} {t_ramp} 1.2)
rvh vh_s vh 1k
cvh vh 0 10n ic={1.2*(1-ref_ramp)}
vvl_s vl_s 0 pwl(0 {0.8*(1-ref_ramp)} {t_ramp} 0.8)
rvl vl_s vl 1k
cvl vl 0 10n ic={0.8*(1-ref_ramp)}
iiref vdd iref pwl(0 0 {t_ramp} 1u)
riref vdd iref 1G
cdet sum 0 1p
