# hokdet review table

One row for each finding of the design review of the plan (DR1 to DR9) and for each case of the
second review of the plan (SR1, SR2), each with the test or run that covers it and its latest
result. Results name the run that made them; "schematic" means the blocks' hand-written netlists
with estimated wire loads. Where the covering part is not built, the row says so, and the item
stands in signoff/pending.

| finding | what it guards | test or run | latest result |
|---|---|---|---|
| DR1 one-shot locks up after power-up or overload | power-on reset; level-armed re-fire | rows startup (bench startup: SUM from 0 V, latches started each way), overload_recovery (bench overload: +-20 uA for 5 us, then +-1 nA), refire (bench tr: CUP held 1.6 us) | met at all four corners in the full run of 22 December (signoff run, schematic): startup 0.59 to 0.87 us (limit 20), with the power-on reset holding RST until VDD is up and no longer rising; overload_recovery 2 pulses at each corner (at least 2); refire 5 to 6 fires |
| DR2 self-test sits on its threshold | comparators' designed inward shift, test at 0.2 V | rows testmode, testmode_mc (bench testmode); comp_shift (bench comp) | comp_shift 7.05 to 8.25 mV at the four corners (full run of 22 December (signoff run, schematic)); testmode and testmode_mc not measured in CI (a run exceeds the bench's 10-minute limit), pending; outside CI, ngspice on the tt deck that signoff sim signoff/hokdet.toml testmode --corner tt wrote on 22 December at 23:55, run outside signoff's time limit (38 minutes of one core): 32 pulses in each test, equal to the analog count |
| DR3 reset gate's charge injection | slow RST fall, finisher, PMOS half in an n-well at VREF, SUM dummy | rows pedestal (bench pedestal at VDD 3.0 and 3.6 V, every corner), rst_fall and rstf_lag (bench tr), q_per_pulse | pedestal 0.12 to 0.84 mV over four corners at 3.0 and 3.6 V, against the settled reset level; rst_fall 91 to 105 ns; rstf_lag 14 to 29 ns; q_per_pulse 17.72 to 21.73 fC (full run of 22 December (signoff run, schematic)). Margin under mismatch is about one sigma at the worst corners (six seeds on an earlier sizing) |
| DR4 one-sided charge budget | signed charge budget per corner and sign; T_d at both ramps | rows q_per_pulse at four corners (bench q1n), comp_delay_fast and comp_delay_slow (bench comp); the model bench that prints each term is not built yet | q_per_pulse 17.72 fC (ff_hot) to 21.73 fC (ss_cold), 19.62 fC at tt, under mismatch 18.95 to 21.11 fC; comp_delay_fast 21.0 to 23.5 ns, comp_delay_slow 53.5 to 70.3 ns (full run of 22 December (signoff run, schematic)); the model bench is not built (pending) |
| DR5 reset_settle not measurable as written | settling taken per reset, before RST falls; R_on <= 10 kOhm; OTA offset <= 0.3 mV | row reset_settle (bench i50, as defined, worst over resets and signs); ota_offset (bench ota) | reset_settle 17.8 to 23.0 ns over four corners (limit 300); ota_offset 0.014 to 0.043 mV (full run of 22 December (signoff run, schematic)); R_on of the main gate 5.8 kOhm (ss, 0 C) and 8.1 kOhm (ss, 70 C) from the core's own DC runs |
| DR6 T_r spreads about +-25 % | C_H in inversion; 1 GOhm I_REF source | row t_reset (bench tr) at every corner; rate_50n (bench i50) | t_reset 230 to 287 ns over four corners (190 to 310); rate_50n 1.325 to 1.333 MHz (full run of 22 December (signoff run, schematic)) |
| DR7 integrating benches had no operating point | 10 GOhm noiseless DC path; V_amp within 5 mV of VREF or the deck fails | the stb and noise decks' own check | both decks ran at four corners with the check in force and printed their figures, biased by hokdet_bias: pm_reset 64.9 to 66.2 deg, pm_integrate 78.3 to 80.3 deg, noise 807 to 906 e- (signoff sim stb noise ota at four corners, 23 December, schematic) |
| DR8 leakage budget equalled the reading floor | SUM's diffusions minimal; PMOS half in an n-well at VREF | rows sum_leak_typ, sum_leak_hot, sum_leak_gmin (bench leak); the model's leakage block run is not built yet | SUM leakage 6.6 fA at tt, 6.4 fA at ss_hot, 5.1 fA at ff_hot; gmin's part under 1e-5 fA (full run of 22 December (signoff run, schematic)); the kit's models do show junction leakage (an off 1 um drain at 1 V: 1.0 fA at 27 C, 3.0 fA at 70 C); the model's leakage block run is not built |
| DR9 up-shifter's hardest supply pair never run | lsup sized for DVDD 1.08 V against VDD 3.6 V | row ls_up_delay (bench ls) at ff_hot (DVDD 1.08 V, VDD 3.6 V); testmode at ff_hot; the sf and fs crossings are not run yet | ls_up_delay 3.55 to 4.74 ns over four corners, 3.67 ns at ff_hot (DVDD 1.08 V, VDD 3.6 V) (full run of 22 December (signoff run, schematic)); the shifters alone were also run at sf and fs crossings outside the benches (at most 4.4 ns); testmode at ff_hot not measured in CI |
| SR1 self-test margin omits the injector's 3 % | C_inj drawn 2 % above C2/10; each packet's step held to 100.5-103.5 mV | rows inj_step (bench inj, every corner), inj_step_mc (10 seeds at tt) | C_inj drawn 10.27 fF (2 % above C2/10); inj_step 101.83 to 102.50 mV over the four corners; inj_step_mc 101.35 to 103.65 mV over ten samples at each corner, ff_hot sample 1 (103.65 mV) outside: pending (signoff sim inj at four corners, 23 December) |
| SR2 no gating row holds SUM leakage for 1 pA | a gating leakage row, injector included, gmin shown negligible | rows sum_leak_hot (ss_hot, ff_hot), sum_leak_typ (tt), sum_leak_gmin (bench leak) | the rows exist and are met: 6.4 fA (ss_hot) and 5.1 fA (ff_hot) against 100 fA, 6.6 fA at tt against 20 fA, gmin's share under 1e-5 fA (full run of 22 December (signoff run, schematic)) |

The second review's cases were checked by the runs named above rather than by reading alone. Case
SR1 held for the plan (the margin did omit the injector's tolerance; the capacitor is now drawn 2 %
large and the step has its own rows). Case SR2 held for the plan (no row gated SUM's leakage; three
rows now do).
