# hokdet review table

One row for each finding of the design review of the plan (DR1 to DR9) and for each case of the
second review of the plan (SR1, SR2), each with the test or run that covers it and its latest
result. Results name the run that made them; "schematic" means the blocks' hand-written netlists
with estimated wire loads. Where the covering part is not built, the row says so, and the item
stands in signoff/pending.

| finding | what it guards | test or run | latest result |
|---|---|---|---|
| DR1 one-shot locks up after power-up or overload | power-on reset; level-armed re-fire | rows startup (bench startup: SUM from 0 V, latches started each way), overload_recovery (bench overload: +-20 uA for 5 us, then +-1 nA), refire (bench tr: CUP held 1.6 us) | DR1_RESULT |
| DR2 self-test sits on its threshold | comparators' designed inward shift, test at 0.2 V | rows testmode, testmode_mc (bench testmode); comp_shift (bench comp) | DR2_RESULT |
| DR3 reset gate's charge injection | slow RST fall, finisher, PMOS half in an n-well at VREF, SUM dummy | rows pedestal (bench pedestal at VDD 3.0 and 3.6 V, every corner), rst_fall and rstf_lag (bench tr), q_per_pulse | DR3_RESULT |
| DR4 one-sided charge budget | signed charge budget per corner and sign; T_d at both ramps | rows q_per_pulse at four corners (bench q1n), comp_delay_fast and comp_delay_slow (bench comp); the model bench that prints each term is not built yet | DR4_RESULT |
| DR5 reset_settle not measurable as written | settling taken per reset, before RST falls; R_on <= 10 kOhm; OTA offset <= 0.3 mV | row reset_settle (bench i50, as defined, worst over resets and signs); ota_offset (bench ota) | DR5_RESULT |
| DR6 T_r spreads about +-25 % | C_H in inversion; 1 GOhm I_REF source | row t_reset (bench tr) at every corner; rate_50n (bench i50) | DR6_RESULT |
| DR7 integrating benches had no operating point | 10 GOhm noiseless DC path; V_amp within 5 mV of VREF or the deck fails | the stb and noise decks' own check | DR7_RESULT |
| DR8 leakage budget equalled the reading floor | SUM's diffusions minimal; PMOS half in an n-well at VREF | rows sum_leak_typ, sum_leak_hot, sum_leak_gmin (bench leak); the model's leakage block run is not built yet | DR8_RESULT |
| DR9 up-shifter's hardest supply pair never run | lsup sized for DVDD 1.08 V against VDD 3.6 V | row ls_up_delay (bench ls) at ff_hot (DVDD 1.08 V, VDD 3.6 V); testmode at ff_hot; the sf and fs crossings are not run yet | DR9_RESULT |
| SR1 self-test margin omits the injector's 3 % | C_inj drawn 2 % above C2/10; each packet's step held to 100.5-103.5 mV | rows inj_step (bench inj, every corner), inj_step_mc (10 seeds at tt) | SR1_RESULT |
| SR2 no gating row holds SUM leakage for 1 pA | a gating leakage row, injector included, gmin shown negligible | rows sum_leak_hot (ss_hot, ff_hot), sum_leak_typ (tt), sum_leak_gmin (bench leak) | SR2_RESULT |
