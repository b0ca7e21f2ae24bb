* hokdet_channel: one whole channel of the charge-to-pulse-frequency front end.
* The core (OTA, reset gate, C2 in its 3x3 array) integrates I_in on C2; comp_up and comp_dn fire the
* one-shot at VH and VL (less their designed inward shift); the one-shot resets C2 for T_r and
* reports UP or DN. The injector puts 10 fC packets on SUM for the self-test, driven from the 1.2 V
* sequencer through hokdet_lsup; UP or DN returns through hokdet_lsdn.
* Ports: see the block interfaces (docs/interfaces.md). AMP and FB are one net here.
* The 3.3 V supply comes in four pins, tied together on the chip: VDD (core, injector, clamp, level
* shifters, UP|DN gate), VDD_CUP and VDD_CDN (the comparators) and VDD_OS (the one-shot and
* hokdet_bias, which draws only I_REF), so that a bench can meter each block's current.
.include hokdet_core.spice
.include hokdet_comp.spice
.include hokdet_oneshot.spice
.include hokdet_bias.spice
.include hokdet_injector.spice
.include hokdet_lsup.spice
.include hokdet_lsdn.spice
.include hokdet_clamp.spice

.subckt hokdet_channel VDD VDD_CUP VDD_CDN VDD_OS DVDD VSS VREF VH VL IREF SUM UP DN STB_LV POL_LV UPDN_LV
xbias VDD_OS VSS IREF ib_ota ib_cup ib_cdn it hokdet_bias
xcore VDD VSS VREF SUM amp amp rst rstb rstf ib_ota hokdet_core
* estimate: AMP wiring outside the drawn core, its AMP pin to the two comparator inputs (the core's
* own AMP wiring is extracted)
xcpa amp VSS cparasitic c=15f
* comp_up fires when V_amp rises to VH (less delta); comp_dn when it falls to VL (less delta)
xcup VDD_CUP VSS amp VH cup ib_cup hokdet_comp
xcdn VDD_CDN VSS VL amp cdn ib_cdn hokdet_comp
xos VDD_OS VSS cup cdn it rst rstb rstf UP DN hokdet_oneshot
xinj VDD VSS VREF SUM stb pol hokdet_injector
* clamp on SUM: holds SUM near 0.2 V, not -0.8 V, when an overload draws more than the OTA sources
* (review R6, -40 uA)
xclamp SUM VREF VDD VSS hokdet_clamp
xlss STB_LV stb VDD DVDD VSS hokdet_lsup
xlsp POL_LV pol VDD DVDD VSS hokdet_lsup
* UP or DN for the sequencer's count: a 3.3 V NOR and inverter. Their only load is one hokdet_lsdn
* input (a few fF), and the pulses last T_r (about 250 ns), so near-minimum long-ish devices serve:
* edges of a few ns against 250 ns.
xor_n1 updn_b UP VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xor_n2 updn_b DN VSS VSS sg13_hv_nmos w=0.5u l=0.5u
* series PMOS pair twice as wide as the NMOS, for a rise near the fall
xor_p1 or_mid UP VDD VDD sg13_hv_pmos w=2u l=0.5u
xor_p2 updn_b DN or_mid VDD sg13_hv_pmos w=2u l=0.5u
xor_n3 updn updn_b VSS VSS sg13_hv_nmos w=0.5u l=0.5u
xor_p3 updn updn_b VDD VDD sg13_hv_pmos w=1u l=0.5u
xlsd updn UPDN_LV VDD DVDD VSS hokdet_lsdn
.ends hokdet_channel
