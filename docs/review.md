# hokdet review table

One row for each finding of the design review of the plan (DR1 to DR9), each case of the second
review of the plan (SR1, SR2) and each finding of the reviews of the landings (R1 to R14), with
the test or run that covers it and its latest result. Results name the run that made them. "The
full run of 23 December" is `.ci/run` on a fresh clone of commit e78b504 (the core drawn and
extracted, the matched comparator since withdrawn); figures of benches without a comparator (ota,
tr, ls, inj) hold for the tree as it stands, and the others are quoted from the runs named beside
them. Where the covering part is not built or the finding is not mended, the row says so, and the
item stands in signoff/pending.

| finding | what it guards | test or run | latest result |
|---|---|---|---|
| DR1 one-shot locks up after power-up or overload | power-on reset; level-armed re-fire | rows startup and startup_refs (bench startup: SUM from 0 V, latches started each way, references ramped with VDD), overload_recovery (bench overload), refire (bench tr) | startup 0.60 to 0.87 us, startup_refs 0 us (the last reset falls before the references settle), refire 4 to 5 fires at the four corners (full run of 23 December); overload_recovery 2 pulses at each corner (signoff sim tr overload, four corners, 23 December, the comparator that stands, schematic core) |
| DR2 self-test sits on its threshold | comparators' designed inward shift, test at 0.2 V | rows testmode, testmode_mc (bench testmode); comp_shift, comp_shift_mc (bench comp) | comp_shift 7.05 to 8.25 mV (signoff sim comp, four corners, 23 December); testmode: 32 pulses at tt and at ff_hot with the blocks before the matched comparator (signoff sim testmode, 23 December, 24 minutes wall at tt); not yet run to its end in a full run with the final blocks (the full run of 23 December stopped every run at 30 minutes with the matched comparator) |
| DR3 reset gate's charge injection | slow RST fall, finisher; each switch's dummy of the same device on the complementary edge | rows pedestal, pedestal_mc (bench pedestal, both supply ends, every corner), rst_fall and rstf_lag (bench tr), q_per_pulse | pedestal on the extracted core -0.42 to +0.13 mV (signed) with a finisher 5 nm narrower, 0.035 to 0.299 mV (magnitude) with 0.595 um (signoff sim pedestal, four corners, both supply ends, 23 December, before the one-shot's re-arm change, which moved it by under 0.02 mV in that change's own run); under mismatch at most 0.645 mV over 80 runs (ff_hot, 3.0 V, sample 5) (signoff sim pedestal --samples 10, 23 December, extracted core, the comparator that stands); rst_fall 91 to 105 ns; rstf_lag 13.8 to 28.5 ns (full run of 23 December) |
| DR4 one-sided charge budget | signed charge budget per corner and sign; T_d at both ramps | rows q_per_pulse, q_per_pulse_mc, q_per_pulse_mc_corners (bench q1n), comp_delay_fast and comp_delay_slow (bench comp); the model bench that prints each term is not built yet | q_per_pulse 19.76 fC at tt on the extracted core, 18.67 to 20.73 fC over 10 samples (signoff sim q1n, 23 December, the comparator that stands); under mismatch at ss_cold 21.59 to 22.84 fC and at ff_hot 17.57 to 18.55 fC, nominal 21.90 and 17.99 fC (signoff sim q1n --corner ss_cold,ff_hot --samples 10, 23 December, extracted core, the comparator that stands); comp_delay_fast 21.0 to 23.5 ns, comp_delay_slow 53.5 to 70.3 ns (signoff sim comp, four corners, 23 December); the model bench is not built (pending) |
| DR5 reset_settle not measurable as written | settling taken per reset, before RST falls; R_on <= 10 kOhm; OTA offset <= 0.3 mV | row reset_settle (bench i50, as defined); ota_offset (bench ota) | reset_settle 20.9 to 35.1 ns, rate_50n 1.325 to 1.404 MHz at the four corners (signoff sim i50, four corners, 23 December, extracted core, the one-shot's trip referred to VDD; 1.308 to 1.320 MHz at tt and ff_hot before it); ota_offset 0.014 to 0.043 mV (full run of 23 December; the ota bench simulates the OTA's schematic) |
| DR6 T_r spreads about +-25 % | C_H in inversion; 1 GOhm I_REF source | row t_reset (bench tr) at every corner; rate_50n (bench i50) | with the ramp's trip referred to VDD (a PMOS from VDD in place of an inverter at VDD/2) and C_H 28 um2: t_reset 225.5 to 232.5 ns at the four corners and 215.6 to 242.8 ns at the eight crossings (signoff sim tr, four corners and crossings/crossings.toml, 23 December; the same 215.6 to 242.8 ns in make crossings rerun whole, 24 December), against 228 to 285 ns and 225 to 292 ns before (full run and make crossings of 23 December); rate_50n as in DR5 |
| DR7 integrating benches had no operating point | 10 GOhm noiseless DC path; V_amp within 5 mV of VREF or the deck fails | the stb and noise decks' own check; a 1e9 H bench inductor beside the resistor gives the operating point its DC path | both decks converge at the four corners and in 10 samples at each: pm_reset 59.98 to 61.72 deg, pm_integrate 74.29 to 76.94 deg, noise 1249 to 1408 e- (signoff sim stb noise --samples 10 at four corners, 23 December, extracted core, the comparator that stands; pm under mismatch 59.67 to 77.04 deg); the inj deck's operating point still fails in some corners and samples (pending) |
| DR8 leakage budget equalled the reading floor | SUM's diffusions minimal; PMOS devices in an n-well at VREF | rows sum_leak_typ, sum_leak_hot, sum_leak_gross_typ, sum_leak_gross_hot, sum_leak_gmin (bench leak) | on the extracted core 12.2 fA at tt, 35.5 fA at ss_hot, 33.0 fA at ff_hot (signoff sim leak, 23 December, before the PMOS dummy); Magic gives the SUM dummy (source equal to drain) all of SUM's Metal1 as its junction, an extraction artefact that adds about 3.5 fA at tt and 14 fA at ss_hot; the model's leakage block run is not built |
| DR9 up-shifter's hardest supply pair never run | lsup sized for DVDD 1.08 V against VDD 3.6 V | row ls_up_delay (bench ls) at ff_hot; testmode at ff_hot; crossings sf and fs at both supply pairs | ls_up_delay 3.55 to 4.74 ns over the four corners (full run of 23 December); testmode at ff_hot 32 and 32 pulses (signoff sim testmode, 23 December, the blocks that stand); ls_up_delay 3.17 to 4.41 ns at the eight crossings, 3.55 ns at sf 0 C with 3.6 V against 1.08 V; at the crossings every row held but rate_50n at x_ff_wcs, 1.178 MHz (make crossings, 23 December, docs/crossings.md); with the one-shot's trip referred to VDD it is 1.2555 MHz, and 1.277 and 1.328 MHz at x_ss_cold_3v6 and x_fs_3v6, the next lowest before (signoff sim crossings/crossings.toml i50, 23 December); make crossings rerun whole with the blocks that stand (24 December, docs/crossings.md): every row met at the eight crossings, rate_50n 1.255 to 1.489 MHz, ls_up_delay and the rest as the table gives |
| SR1 self-test margin omits the injector's 3 % | C_inj fitted on the extracted C2 (99.96 fF of capacitor and 1.17 fF of SUM-to-FB wiring): 10.36 fF; each packet's step held to 100.5-103.5 mV | rows inj_step, inj_step_mc (bench inj) | nominal 101.81 to 102.27 mV over the four corners; 10 samples a corner 101.02 to 102.58 mV, and 100.54 to 102.79 mV on a second draw (--seed 2) (signoff sim inj, four corners, 23 December, extracted core); the deck starts with the reset closed and opens it as the one-shot does, so every operating point converges; margin under mismatch about 3 sigma of C_inj's own matching |
| SR2 no gating row holds SUM leakage for 1 pA | a gating leakage row, injector included, gmin shown negligible | rows sum_leak_hot, sum_leak_typ, sum_leak_gross_*, sum_leak_gmin (bench leak) | as in DR8; the gross rows add the core's and the injector's magnitudes |
| R1 comparator's random offset four times its share | trip sigma <= 0.8 mV at every corner | row comp_shift_mc (10 samples at each corner, window 3 to 15 mV derived in docs/comparator.md), q_per_pulse_mc_corners | not mended: a matched comparator reached 0.59 to 0.71 mV but put 1.2 pF on AMP and broke rate_50n (1.12 to 1.19 MHz) and the pedestal (3.4 to 16.9 mV) in the full run of 23 December; it was withdrawn. A second attempt, large matched source followers in front of that pair, reached 0.71 to 0.85 mV and held every sample in the window but missed both delay rows (td_fast 57 to 66 ns, td_slow 120 to 138 ns) and left the pedestal at 7.4 to 222 mV at tt (signoff sim comp, pedestal, 23 December); not taken. The comparator that stands spans -0.65 to 9.15 mV (signoff sim comp --samples 10, four corners, 23 December); a third attempt, offsets stored on coupling capacitors during the reset (three stages, the trip shift from a capacitor ratio), held every one of the 40 samples in the window (5.36 to 8.11 mV) with sigma 0.68, 0.51, 0.63 mV at tt, ss_cold, ss_hot but 0.95 mV at ff_hot, all comp rows met (signoff sim comp, four corners, 10 samples, 23 December); not merged, run on the channel at tt only; on the 8-packet self-test deck at tt it made 16 % more time points and took 451 s against 265 s, so with it the self-test would run well past its 30 minutes; carried on (branch wip-comp3 at b57325e, 24 December) it reached sigma 0.31 to 0.36 mV at the four corners, but its stored offsets drift +3.5 mV at 27 C and +11.3 mV at ss 70 C over the 20 ms between resets at 1 pA and are lost at ff 70 C, and the stb, noise and leak decks find no operating point at ff_hot with it; a fourth, continuous-time with matched resistor loads and the pair grown within 97 fF on AMP (branch wip-comp5, not merged), met bench comp at the four corners with sigma 0.756 to 0.785 mV and cost the self-test nothing, but the pedestal under mismatch reached 1.178 mV at tt, 3.6 V, probably until the reset gate is refitted (not tried) (design failures); pending after four attempts |
| R2 self-test not measured in CI | testmode and testmode_mc in CI at every corner | rows testmode, testmode_mc; three recorded attempts and two further looks at the numerics (design failures) | the clock made in the event domain (-18 % of time); default tolerances, KLU and higher gear order did not serve, so the limit is 30 minutes; the co-simulation's time-reversal errors are gone with a 30 ns output delay on the RTL, longer than the 20 ns largest step: 32 and 32 pulses, equal to the analog counts, at each of the four corners, 26 to 27 minutes a run with eight to nine runs sharing 8 cores (signoff sim testmode, four corners, 23 December); in CI (.ci/run of commit ba26de3, 80 minutes on 8 cores) testmode met with 32 pulses at each corner, and testmode_mc counted 32 or 33 in nine samples while sample 10 stopped with 'timestep too small' at 124.6 us: testmode_mc stays in signoff/pending; not at 8 minutes, and CI takes 80 minutes, not under 60; CI of commit 39633ab failed after 5555 s, and in the .ci/run of commit 8f55da8 here (one-shot's new trip, clamp) tt and ss_cold were stopped at 30 minutes (ff_hot and ss_hot 32 and 32 in 28.7 and 29.6 minutes) and mismatch sample 6 counted 25: both rows in signoff/pending; a fourth look at the numerics found no faster setting that runs through and counts right, and a fifth found the stops in the analog circuit itself (the deck without the co-simulation stops too, at the deck's tolerances) and the time points set by the truncation tolerance that still counts right, so a faster self-test needs fewer transitions and devices in the blocks (design failures) |
| R3 noise estimate leaves out part of SUM | the reset term from a .noise run of the reset state at SUM times C_SUM from a replica core at the operating point | row noise, printing ota_e, reset_e, ktc_e and C_SUM | 1249 to 1408 e- at the four corners, C_SUM 1.63 to 1.65 pF, reset_e 1072 to 1231 e- (signoff sim noise, 23 December, extracted core, the comparator that stands) |
| R4 pedestal a cancellation with one sigma of margin | dummies of the same devices on the complementary edge (a PMOS dummy for the PMOS half) | row pedestal_mc (10 samples, every corner, both supply ends) | at most 0.645 mV over 80 runs (see DR3) |
| R5 the supply reaches SUM | a 50 mV VDD step in 10 ns while integrating at 1 nA | rows supply_step_resets, supply_step_period (bench supply, every corner) | no reset fired; periods within 0.24 to 0.38 % (signoff sim supply, four corners, 23 December, schematic core) |
| R6 an overload counts the wrong sign | re-arm only on a comparator seen low after the reset, else after about 100 ns of blanking | rows overload_wrong, overload_recovery, overload_period (bench overload: +-20 and +-5 uA, both signs, every corner) | 0 wrong-sign pulses, 2 pulses after, period back within 0.12 to 1.26 % (signoff sim overload, four corners, 23 December, schematic core); -40 uA fired DN pulses: mended by a clamp on SUM (hokdet_clamp, a source follower from VDD with its gate on VREF) and +-40 uA segments added to the bench: 0 wrong-sign pulses, 2 after, worst period 8.12 % (tt, +40 uA) and 1.59 % (ff_hot) (signoff sim overload --corner tt,ff_hot, 23 December); ss_cold and ss_hot in the full run |
| R7 smaller items | the one-shot's load file; references ramping with VDD; gross leakage; the power-on reset's level; device comments | oneshot_loads.inc follows the reset gate; row startup_refs; rows sum_leak_gross_*; rows por_level and por_floor_* (bench por); the reset gate's comments hold one reason each, history in design failures | the power-on reset's level detector's devices twice as wide: V_DET falling 2.39 V tt, 2.62 V ss_cold, 2.44 V ss_hot, 2.10 V ff_hot, at least 376 mV under 3.0 V, and each above a supply at which q1n still gave 17.7 to 21.9 fC at that corner (signoff sim por, four corners; q1n --at vdd, 23 December); startup 0.721 us and power 0.2217 mW at tt unchanged (signoff sim startup power); under mismatch, 10 samples at each corner, V_DET falling 2.093 to 2.654 V, sigma 13.6 mV, every sample inside its corner's bounds, the floors by 2 to 3.2 sigma (signoff sim por --samples 10, four corners, 23 December; no mismatch row yet) |
| R8 self-test runs at their limit and fail under mismatch | one sign a run; a budget by counts | rows testmode, testmode_mc (at pol 0 and 1), testmode_points, testmode_points_mc (at most 60 000 points a run) | one sign a run built; with the injector that latches POL in phase 1, row testmode met: 32 pulses at every corner and sign, 70 268 to 73 820 points (.ci/run of commit 5a43425, 26 December); testmode_mc: 15 of 20 runs count 32, pol 1 sample 6 counts 26 (R1), pol 1 sample 8 counts 32 against 33 on the channel, three stop; points above 60 000: signoff/pending |
| R9 a packet reaches SUM in two parts | the margin taken with both parts; the deciding packet's first part shown | bench inj (rise_up_mv, fall_up_mv, rise_dn_mv, fall_dn_mv); bench testmode (pass_mv, pass_first_mv, part1_mv, n_late); the comparator's design note, section The self-test | parts +91.7/+10.4 mV (POL = 1) and -112.7/+10.5 mV (POL = 0) at tt, +87.3/+15.0 and -117.4/+15.0 mV at ff_hot with the injector that latches POL in phase 1 (signoff sim inj, four corners, 25 December, run s17/z2/inj; the injector before it: +91.3/+10.6 and -112.9/+10.8 mV at tt, run s15/inj); at ff_hot pol 1, 8 packets: 4 pulses, pass_mv +5.2 mV, pass_first_mv -3.8 mV (signoff sim testmode --corner ff_hot --at npk=8 --at pol=1, run s15/tm8); the injector's comments give the parts |
| R10 an overload beyond the OTA's sink goes into VREF | a sensed clamp on SUM | bench overload with +-40 uA 5 us and +-100 uA 2 us and vref_mv (taken back out) | not mended on main (signoff/pending, review_r10); the clamp held VREF to 0.08 mV (design failures, third landing); the path: with SUM at 1.84 V under +20 uA (an overload run with chgtol 1e-15, tt) the reset gate's PMOS diffusions on SUM are 0.84 V forward into their n-well at VREF (design failures, The CI's time and the solver) |
| R11 power-on reset releases before the core settles | a release that waits for the core | bench startup at 1, 2, 10 us ramps (taken back out); bench q1n under mismatch (row q_per_pulse_mc_corners) | not mended on main (signoff/pending, review_r11); at ss_cold sample 5 V_amp started 85 mV above VREF (.ci/run of 7a33fb5) |
| R12 pedestal bench does not show the channel's own reset | a channel deck fired by the comparators | not built | signoff/pending, channel_pedestal |
| R13 STB and POL undefined at power-up | lsup wakes low; POL taken in phase 1 | row inj_pol_move (bench inj, every corner); row ls_wake (not on main) | POL taken in phase 1: V_amp moves 0.036 to 0.076 mV when POL changes while STB is high (signoff sim inj, four corners, 25 December, run s17/z2/inj), 0.079 mV at most over 10 mismatch samples at each corner (bench inj's runs for row inj_step_mc in the .ci/run of commit 14f73c9; no row holds it under mismatch yet); the up-shifter that wakes low stopped the self-test at ff_hot pol 0 (stb_lv) and is not on main; the wake and the late DVDD stay open (signoff/pending, review_r13) |
| R14 review table not in the specification's form | the table as specified (case, severity, fix, test or run) in doc/design_review.rst; histories in the design failures; the README as a user guide | not built | not built: this table has no severity column and stays in docs/; signoff/pending, review_table |
| Budget: comparator current while integrating | stage 2 capped at 4 uA when the input pair is fully steered | row comp_current_int (bench comp, V_amp at VREF, both comparators' cases) | 9.02 to 9.06 uA at the four corners, 12.66 to 13.36 before the cap (signoff sim comp, 25 December) |
| Budget: one-shot and bias at 50 nA | limited stages after each starved ramp | row osbias_current (bench i50, four corners) | not met: 7.78 to 14.61 uA (.ci/run of acf69a7); four candidates met it (last 4.72 to 5.87 uA, signoff sim i50, 26 December) but stopped the self-test's solver |
| Stretch row on the reset time | the reset time is T_r, not V_amp's settling | row reset_time_stretch (bench tr) | not met: T_r 225.46 to 232.36 ns against 200 ns (.ci/run of commit 5a43425) |

The second review's cases were checked by the runs named above rather than by reading alone. Case
SR1 held for the plan (the margin did omit the injector's tolerance; the capacitor is now drawn 2 %
large and the step has its own rows). Case SR2 held for the plan (no row gated SUM's leakage; three
rows now do).
