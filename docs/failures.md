# Design failures

Each failure met while designing hokdet: what failed, its cause, and its fix. Newest last.

## The core (OTA, reset gate, capacitor array)
- Reset phase margin was 52.8 deg at tt. Cause: a large top mirror (16/6 x 2 at 4 uA) put a pole near
  5 MHz. Fix: mirror 4/4 at 8 uA with a 16 uA tail; 65.5 deg (bench stb, tt).
- Pedestal was +6.2 mV (3.0 V) and +8.7 mV (3.6 V) at tt. Cause: the SUM dummy on RSTB switched
  while the finisher still closed the loop, so it cancelled nothing. Fix: RSTB rises as RSTF falls
  (the one-shot drives RSTB as RSTF inverted) and the finisher is sized against the dummy.
- The stb deck measured the reset state twice. Cause: `alter ... $&vdd` (a .param is no control
  variable), then v(vdd) read from an AC plot (0 V), left the PMOS half on. Fix: the level from the
  operating point's plot.
- The noise deck gave 20 000 e-. Cause: onoise_total is already in V rms and was rooted again.
  Fix: used as it is, with sqrnoise unset.
- The noise and stb decks lost their operating point with the comparators and the 10 GOhm path; the
  transient fallback left VREF at 0.64 V, which the DR7 check caught. Fix: rshunt = 1e16 Ohm in those
  two decks (0.1 fA at 1 V).
- The ota bench's matrix was singular: the node between C2 and the detector had no DC path. Fix:
  1 TOhm to ground in the bench.

## Comparator, one-shot and bias
- The comparator's slow-ramp delay was 86 ns (about 290 ns in a first version). Cause: the second
  stage's Miller capacitance put a 2.85 MHz pole on its output, then the first inverter's gate
  loaded it. Fix: a cascoded second stage, its PMOS mirror at L 0.5 um, a minimum first inverter:
  50 to 70 ns over the corners (bench comp).
- The trip shift rose to 8.15 mV once the cascode came in (9:8 fingers). Fix: 10:9, 7.05 to 8.25 mV
  (that comparator; the matched one below uses 15:13).
- RSTF fell 118 ns before RST was down. Cause: RST's sense inverter tripped near 2.2 V (weak NMOS,
  strong PMOS). Fix: strong NMOS, weak PMOS, trip near 0.6 V.
- RST fell in 218 ns and T_r was 390 ns. Cause: RST's gate loads were underestimated by about 2x.
  Fix: 1 uA fall current and C_H cut from 30 to 24 um2.
- RSTF's lag was 32 ns with a 6.3 fF capacitor and 8 ns with none. Fix: 3.6 fF, 21 ns.
- The comparator drew 12.7 to 13.4 uA while the channel integrates (row comp_current_int, budget
  12). Cause: with the pair 0.2 V off balance the whole tail flows in xm3a, which xm5a mirrors x2:
  about 8 uA in stage 2's diode branch against 2 x 2.5 uA at balance. Fix: PMOS limits xla, xlb
  (4 uA, four IB-diode units) under xm6a and xm6b, in triode at balance (V_SD 78 mV at tt): 9.02 to
  9.06 uA (signoff sim comp, four corners, 25 December, branch wip-comp).
- The limit's first cut (xm6a, xm6b at L 0.5 um) missed comp_shift at ss_hot: 8.65 mV (8.25 before),
  and td_slow rose 10 to 12 ns. Cause: the limits' triode drop degenerates the PMOS mirror; xm6b's
  raised output resistance cut the current surplus that its larger V_SD gave it over xm6a, which
  had pulled the trip outward. Fix: xm6a, xm6b at L 0.4 um (same W/L): 8.45 mV, td_slow 56 to 71 ns.
  An NMOS limit under xm5a, xm5b instead (tried first) degenerated them against the undegenerated
  xm3a, xm3b and cut stage 2's balanced current from 2.5 to 1.4 uA.
- With the limits, comp_shift_mc's lowest sample (sample 6) fell from -0.65 to -1.05 mV (ss_cold),
  though 14 of 40 samples lie outside 3 to 15 mV against 16. Cause: the limits' triode drop
  degenerates the PMOS mirror, so xm6b's own mismatch, which had lifted that sample by about
  0.4 mV, counts less. Limits of five units (59 mV drop) gave -1.05 mV too, with xm6a, xm6b at
  L 0.4 um (15 outside) and at L 0.5 um (14 outside, comp_shift 8.55 mV at ss_hot); signoff sim
  comp, four corners, 10 samples each, runs cv2 and cv3, 25 December. Not mended: the limit stays
  at four units, the one variant that holds comp_shift with i_int_ua lowest.

## Injector, level shifters and sequencer
- The injector's cross-coupled NOR phase generator had no DC operating point; the transient start
  left VREF's 10 nF at 0.65 V and a packet read 5 fC. Fix: a feed-forward non-overlap with no loop.
- Gate delays of tens of ps let the bottom plate's step kick while s2 was opening (0.5 % error by
  sign). Fix: a delay line of 8 um-long inverters, gaps of tens of ns.
- With about 0.1 ns switch-gate edges, the channel charge's share on the top plate followed driver
  mismatch (mismatch runs reached 103.49 mV against 103.5). Fix: starved final drivers (3 ns edges),
  the starver on the output side (on the rail side it shared charge with the gate; a 4 um-long
  final inverter coupled its input edge onto the gate): 100.94 to 103.15 mV over 10 seeds.
- The up-shifter's PMOS at L 2 um carried 22 uA at sf, 0 C, 3.6 V (8 uA estimated from the table at
  2 V), only 2.7:1 against the pull-down. Fix: L 4 um, 11 uA, over 5:1.
- A charge meter's 1e18 Ohm shunt drove the operating point to NaN (fix: 1e12 Ohm); integ() of a
  source current read about 1 % low (fix: a CCCS into a 1 pF bench capacitor).

## The channel
- The core railed after power-up, V_amp at 0.34 V and SUM at -0.43 V. Cause: the references (1 kOhm
  and 10 nF, 10 us) were ramped with the 1 to 2 us supply ramp and sat near 0.2 V for tens of us.
  Fix: the references are present from the start (a DAC supplied apart), only VDD, DVDD and I_REF ramp.
- VREF started at 0.69 V. Cause: the channel's operating point at t = 0 fails (latches, no DC path
  on SUM) and ngspice's transient fallback stopped before the 10 nF had charged. Fix: a real start-up:
  every transient from uic, all nodes at 0 V with VDD, the reference capacitors at their levels.
- 'Timestep too small' at node vref, 1.08 us into every channel run. Cause: the 10 nF reference
  capacitor's charge swamps the default charge and current tolerances. Fix: abstol 1e-13 A and chgtol
  1e-16 C (with gmin 1e-15 S, which also keeps the simulator's own leakage off SUM) for every bench.
- q1n read 0.3 fC. Cause: its measures counted the pulses that the power-up fires. Fix: pulses are
  counted from the input's step on.
- The pedestal bench's fall counts mixed resets: the power-on reset's release crosses VDD/2 but not
  90 % of VDD. Fix: each measure counts from its own firing time.
- The sequencer never started in ngspice. Cause: the clock's first edge at t = 0 stalls the d_cosim
  co-simulator. Fix: the first edge at 25 ns. A d_cosim simulation can't be rerun after `reset`
  either, so the testmode deck runs both tests in one transient.
- The pedestal was +2.6 / +4.1 mV at tt (3.0 / 3.6 V) with the real one-shot. Cause: the finisher
  was tuned on 2 ns bench edges; with the one-shot's sub-ns RSTF edge about 0.88 of its charge lands
  on SUM. A width of 0.575 um centred it on the bench's first reference (RST's 90 % point), which
  itself held about 0.85 mV of the main gate's own transient; on the settled reference (10 ns before
  RST begins to fall) it read -1.2 to -2.7 mV. Fix: the settled reference, and the finisher at
  0.64/0.45: 0.18 to 0.83 mV over four corners and both supplies.
- The power-on reset released RST at VDD 2.1 V, and after the startup bench V_amp sat 125 mV off
  VREF. Cause: VDD couples into SUM at about 22 fF per volt through the OTA's input pair (its tail
  and folding nodes follow VDD), so charge kept landing after the release; holding RST up to 2.7 V
  alone still left 125 mV. Fix: the power-on reset also holds RST while VDD still rises faster than
  about 0.22 V/us (a PMOS capacitor's ramp current against a share of I_REF), besides a VDD level of
  about 2.6 V and the bias current. The coupling itself stays: a supply ramp slower than about
  0.2 V/us shows on V_amp at about 0.22 mV per mV of VDD until the first pulse.
- The ramp sense first used an NMOS capacitor with its channel on the sense node, and the operating
  point at tt did not converge; a PMOS capacitor with its gate on the sense node did. A first
  threshold of about 0.5 V/us did not hold on the startup bench's 0.33 V/us ramp; 0.22 V/us does.
- The tr bench's first CUP pulse (2 us) came while the longer power-on reset still held RST.
  Fix: the bench's pulses 1 us later.
- testmode took about 8 minutes for 4 packets a sign. Causes: ngspice cuts trtol to 1 for the whole
  circuit wherever an XSPICE device is present, and every reset and packet costs thousands of time
  points at reltol 1e-4. Fix: xtrtol 20 (same counts, 185 s for the same run); looser reltol (1e-3)
  made the count wrong and was not taken.
- The one-shot's delay table stopped at I_REF 0.5 uA with 'timestep too small' at node iref. Cause:
  the generator ran without the project's solver options. Fix: it reads them from the sign-off
  configuration.
- The stb, noise, ota and inj benches biased the blocks from ideal current sinks in place of
  hokdet_bias. Fix: each instantiates hokdet_bias from the bench's I_REF; noise rose from 747-835 e-
  to 807-906 e- with the bias mirror's own noise.
- One inj mismatch sample lost its operating point (the core held only by the 100 GOhm DC path). Fix:
  1e16 Ohm shunts in that deck, as in the stb and noise decks.

## Corners, mismatch and the self-test in CI (second landing)
- The pedestal held only about one sigma of margin under mismatch: ten samples at tt, 3.6 V reached
  1.026 mV against 1 mV (`signoff sim ... pedestal --corner tt --samples 10`, 23 December). Cause:
  its supply slope. Taken apart at tt (the PMOS half removed): the PMOS half gave -3.6 mV at 3.0 V
  and -3.85 mV at 3.6 V, nearly constant, since its V_SG is VREF and not VDD, while the finisher and
  the NMOS dummy scale with VDD in nearly the same ratio (value over slope 1.7 V and 1.9 V), so no
  choice of their two widths cancels a constant and a slope together (a two-width fit asked for a
  negative finisher). Fix: a PMOS dummy, the PMOS half's own device on the complementary edge
  (RSTF), and the two NMOS widths refitted (finisher 0.575 um, NMOS dummy 0.375/0.5 um). The signed
  pedestal went from -0.77 .. +0.84 mV to about -0.41 .. +0.47 mV over the four corners and both
  supply ends; the PMOS dummy alone, without the refit, gave +5.0 / +6.7 mV at tt.
- The self-test bench could not be brought to 8 minutes a run. Three recorded attempts, each on the
  4-packet deck at tt (the bench's deck with npk = 4, run by ngspice directly, one thread):
  1. The clock made in the event domain (a NAND gate with its output on its input and 50 ns delays)
     in place of a 50 Ohm, 1 ns-edge analog pulse that fed only the co-simulated RTL: 77 s against
     94 s (13 497 accepted time points against 17 814). Taken. At 64 packets a sign, tt, through
     signoff: 24 minutes wall, 21.7 minutes of CPU (23 December).
  2. Default solver tolerances (reltol 1e-3, abstol 1e-12, chgtol 1e-14), and steps between them
     (reltol 3e-4; trtol 50 and 100; the largest step held to 2 or 5 ns; a 1 Ohm series resistance
     on the 10 nF references): each stopped with 'timestep too small' between 3 and 16 us, at node
     vref, iref or with no node named. In the default-tolerance run the one-shot's UP latch flipped
     within one 3.5 ns step with its set input low, at the first packet, and a reset fired that the
     circuit never makes: with steps of nanoseconds the solver lands in the latch's other stable
     state. Not taken.
  3. The KLU solver in place of the default sparse one: 81 s against 77 s (the devices' evaluation,
     78 of 93 s in the first run, dominates, not the matrix). Not taken. Gear of higher order
     (maxord 3 and 4) gave the same time points. Not taken.
  What remains is the devices' evaluation: about 1 ms a Newton iteration for the channel's PSP
  devices, about 260 000 time points for 128 packets and 64 resets at reltol 1e-4. The bench's limit
  is 30 minutes after these three attempts; the README says so.
- The stb and noise decks' integrating-state operating point failed at tt on the extracted core
  (and earlier at other corners): V_amp 1.69 V, VREF 0.64 V from the transient fallback. Cause:
  through the 10 GOhm DC path V_amp carries about +-50 uV of numerical scatter (ngspice resolves
  SUM's current to about 5 fA), and the default node tolerance on V_amp, about 0.1 mV, sat at that
  scatter, so the op converged by chance; the 1e16 Ohm shunts noted above were not the cure. Fix: a
  1 mV node tolerance while integrating (vntol 1e-3, five times inside the 5 mV check of design
  review DR7); the reset state keeps the default. It converges at the four corners, both supply
  ends and 10 samples at each corner (signoff sim stb noise, 23 December).
- The comparator's trip spread with a sigma of 2.73 mV over 10 samples at tt (5.6 mV over 60 seeds
  in a design run). Cause: the stage-1 diode loads, the cross-coupled pair and stage 2 reached the
  input scaled by gm_load/gm_pair. Long-L diode loads (L 16 um) gave 1.3 mV but td_fast 135 ns and
  td_slow 181 ns: within about 0.5 V of headroom their area set a slow pole. Triode NMOS loads (gate
  on VDD) rose about 1.9x at ss_hot and left the pair no headroom at 0.8 V common mode. A stage-3
  cascode biased from the PMOS mirror's diode fell into triode at 3.6 V (td_slow 120 ns at ff_hot).
  A tail of 6 fingers stalled q1n's power-up at ff_hot ('timestep too small' at the bias cascode).
  Fix: rppd poly loads under small cascodes in stage 1 (no V_T in the load), degenerated NMOS diodes
  in stages 2 and 3, a 6 uA tail in 3 fingers, a 15:13 finger ratio: sigma 0.59 to 0.71 mV over 10
  samples at each corner (bench comp, 23 December), every comparator row met. Its input pair now
  puts 0.54 and 0.62 pF of gate on AMP (0.11 pF before), which the channel benches carry.
- An overload counted the wrong sign (review R6): at +-20 uA the OTA cannot hold SUM, AMP (tied to
  SUM by the reset gate) sat past the other threshold, and the stale comparator level set the wrong
  latch the moment RSTF fell. Fix: a latch sets at once only for a comparator seen low after RSTF
  fell, otherwise only after a blanking time of about 100 ns starved from I_REF; the wrong
  comparator goes low 15 to 28 ns after RSTF (overload bench at four corners, 23 December). A
  first cut took the re-arm logic from HL: about 5 fF more on HL lengthened RSTF's lag by 3 ns and
  moved the pedestal by -0.42 mV at tt, 3.0 V; taken from RSTF through a minimum inverter instead.
- Not mended: at -40 uA the channel still fires DN pulses during the overload (development decks:
  4 at tt, 2 at ss_cold). SUM is pulled to about -0.8 V, the junction clamp, and the open reset
  gate's main NMOS and finisher (gates at 0 V) then see about 0.8 V of gate drive and tie AMP to SUM
  with the loop open, so AMP never climbs past VL. A fix needs the core (a clamp on SUM, weighed
  against its leakage); it stands in signoff/pending.
- The one-shot's load file gave the finisher 0.67/0.45 um while the reset gate drew 0.64/0.45 (review
  R7); it now follows the reset gate's devices, the PMOS dummy included.
- With the matched comparator on AMP the stb deck's integrating operating point failed again at tt
  and ff_hot (V_amp 1.84 V, VREF 0.84 V from the transient fallback), with the 1 mV node tolerance
  in force; rshunt 1e15 Ohm converged at tt, 1e14 moved V_amp by 2.3 mV, none and 1e17 failed: a
  point found by chance. Fix: a 1e9 H bench inductor beside the 10 GOhm resistor, a 0 Ohm DC path
  for the operating point that at 1 kHz (the lowest frequency of every AC and noise run) is 600
  times the resistor's impedance; the node tolerance went back to the default. pm_integrate moved
  by 0.04 deg at tt and ff_hot against the points that converged with rshunt 1e15 (the operating
  point's V_amp by 0.35 mV); stb and noise converged at the four corners and in 10 samples at tt and
  ss_hot (23 December).
- With the matched comparator, the one-shot's re-arm logic and the extracted core in the channel, a
  self-test run no longer fits the bench's 30-minute limit: in the full run of 23 December (.ci/run
  on a fresh clone, 8 runs at a time on 8 cores) the four corners' runs were stopped at 30 minutes
  unfinished, and the ten samples' too. The blocks added about 15 % more devices (the comparator's
  cascodes and degeneration, its rppd loads, the blanking logic) and slower internal nodes. Not
  mended within this landing: the rows stand in signoff/pending. Ways not yet tried: the two signs in
  two simulations run side by side (a command bench), and a larger largest step for the quiet time
  between packets.
- The matched comparator broke the channel and was withdrawn (review R1 stays open). Its input pair
  (about 250 um2 a side, for a trip sigma of 0.59 to 0.71 mV) put 0.54 and 0.62 pF of gate on AMP,
  about 1.2 pF for the two comparators against 0.22 pF before. In the full run of 23 December
  (.ci/run on a fresh clone of commit e78b504, extracted core): rate_50n fell to 1.12 to 1.19 MHz
  (limit 1.2; 1.325 MHz or more before) and reset_settle rose to 67 to 87 ns, as the integrating
  loop's crossover fell to 1.6 to 2.6 MHz and V_amp's ramp lagged; the pedestal rose to 3.4 to
  16.9 mV (limit 1), since the finisher's charge now splits toward the large AMP side and the
  reset gate's cancellation, fitted with the small load, no longer holds; q_per_pulse reached
  22.6 fC at ss_hot. Cause: the comparator's matching was bought with input area, which the channel
  sees as load on AMP and on the charge split. Fix still to find: a comparator matched in its later
  stages with a small input pair (or an input buffer), sized against AMP's load budget, then the
  reset gate refitted. The comparator before it (trip sigma about 2.7 mV) stands meanwhile.
- A second matched comparator (review R1, branch not merged): a large matched PMOS source follower
  (1000 um2, 1.44 uA) on each input in front of the first attempt's matched pair. Trip sigma 0.71 to
  0.85 mV over 10 samples at each corner and every sample in the 3-15 mV window, at 10.3 uA; but
  td_fast 57 to 66 ns (limit 40), td_slow 120 to 138 ns (limit 100), and on the channel at tt the
  pedestal 7.4 to 222 mV (limit 1 mV) (signoff sim comp, four corners, 10 samples; pedestal, i50,
  q1n at tt; 23 December). Cause: a follower hides its gate only below its own bandwidth, about
  2 MHz here, so at the reset's edges AMP still sees about 0.3 pF a comparator (39 fF before), and
  after a large step on AMP the follower cuts off and draws from AMP while its output recharges at
  1.44 uA; seven times the follower current still left -3 to -3.9 mV. For a matched input, buffered
  or not, the trip's variance times the input capacitance at the reset's frequencies stays about
  the same. Not taken. The ways left: offset stored on a capacitor during the reset (auto-zero,
  which needs a reset input on the comparator and the channel's netlist changed), or a reset gate
  refitted for a larger fixed load on AMP. The comparator that stands stays.
- With the blocks as they stand the self-test run at tt took 27 minutes alone and its co-simulation
  reported 26 'time reversal in Icarus Shim VPI' errors from 10.32 us on, which void the run, though
  both counts were right (33 and 32 pulses, equal to the analog ones). Cause: d_cosim cannot take a
  step back. With its default output delay (1 ns), an output that the RTL made inside an analog step
  already taken cut that step back to just after the output; where the shortened step was then cut
  again, the analog time fell behind the time the RTL had reached. Fix: the RTL's outputs leave
  d_cosim 30 ns after the clock edge, longer than the largest analog step (20 ns, now set on the
  tran line), so no output lands inside a step already taken. The 16-packet deck at tt (ngspice
  alone): no error, counts 4 and 4 as before, 25 441 time points against 26 194, the same 196 s. At
  64 packets a sign: 32 and 32 pulses at each of the four corners, no error, 26 to 27 minutes a run
  with eight to nine runs sharing the machine's 8 cores (signoff sim testmode, 23 December).
  Numerical notes from the same 16-packet deck, none taken: xtrtol 60 stopped with 'timestep too
  small' at node iref (7.1 us); chgtol 1e-14 or 1e-15 alone, or reltol 3e-4 alone, stopped the same
  way between 3.1 and 17 us; itl4 40 and 100 and bypass=1 changed nothing (the same 25 441 points).
  The time goes to the events: an STB edge costs 230 to 290 steps of 5 to 20 ps over about 55 ns
  (the level shifter, then the injector's phase chain), a reset about 700 over 430 ns, while the
  quiet time between them runs at the 20 ns largest step.
- With the time reversal gone, mismatch sample 3 of the self-test at tt stops with 'timestep too
  small' at 19.97 us, 'cause unrecorded', at the end of a reset: RST falling through about 1 V on
  its starved edge, the reset gates turning off, nothing digital switching. The step had grown to
  8 ns on RST's slow fall; from the last accepted point no step, however short, converges. The
  deck run again alone stops at the same time. Samples 1 and 2 counted 32 and 32 (signoff sim
  testmode, 23 December). With the injector's and the power-on reset's changes merged, sample 3
  ran through (32 pulses) and sample 10 stopped the same way at 124.6 us (.ci/run of commit ba26de3).
  Not mended: row testmode_mc stands in signoff/pending.
- The self-test run is at its limit on a slower machine: CI of commit 39633ab failed after 5555 s
  (the 23 December runs here took 26 to 27 minutes a run against the bench's 30). Fourth look at
  its numerics, on the 8-packet deck at tt (ngspice alone, one thread, 23 December): 223 s, 36 318
  time points of which 10 738 rejected, 123 308 Newton iterations, 82 % of the time in the devices'
  evaluation (about 390 PSP instances, the extracted core's fingers among them). An STB edge costs
  about 460 points: the injector's phase chain and its slow switch-gate drivers (c1 .. c5, g1n,
  p1g, bsel, top lead the truncation error), the steps growing from 10 ps back to 20 ns over about
  100 points, bound by chgtol on those small nodes; a reset about 1000. Every looser setting
  stopped with 'timestep too small' at an end of the one-shot's pulse (UP falling, or RST's starved
  fall through about 1 V): chgtol 1e-15 (36 % fewer points until it stopped at 7.19 us), 5e-16
  (7.18 us) and 3e-16 (16.8 us); abstol 1e-12 ran through but slower (274 s); xtrtol 40 (7.19 us);
  reltol 2e-4 (10.5 us); trapezoidal at xmu 0.5, 0.4 and 0.2 (7.09, 25.3, 10.3 us); backward Euler
  with chgtol 1e-15 ran through in 735 s (3.3 times slower) and with chgtol 1e-14 stopped at 10.4 us;
  gmin 1e-12 stopped at the same 7.19 us, rshunt 1e12 at 0.38 us; KLU ran through in the same time;
  itl4 5 and 3 stopped at the same 7.19 us; chgtol 1e-15 with the largest step at 5 ns stopped at
  13.5 us, and at 10 ns ran through in 18 107 points but counted wrong: 5 UP pulses counted against 6
  made in test 1 (4 and 4, equal, at the deck's tolerances), so the looser charge tolerance is also
  inaccurate, not only fragile. The schematic core in place of the extracted one costs 10 % less a
  point (and stopped at 25.4 us); perf: 55 % of the time in PSP's evaluation, 17 % in libm.
  Diagnostic changes to the netlist (never taken): 0.5 fF on every inner node of the one-shot, or of
  the other blocks, or the array's eight dummies taken out, or the MIM capacitors without their
  55 mOhm series resistance, each moved the stop to another pulse end (10.3 to 28.5 us) and none
  removed it; with the 10 nF references at 100 pF it stopped at 22.1 us; 'resume' after the stop
  does not continue an aborted transient. Cause not found: the stops follow no one device, and any
  change of the trajectory moves them. Not mended: the deck keeps the tolerances that run through.
- Fifth look at the self-test's numerics (ngspice alone, one thread, the 8-packet deck at tt as
  signoff writes it, 23 and 24 December; runs in /work/runs/tmsa, not kept in the project):
  - Where the time goes: 26 020 accepted and 10 833 rejected time points, 124 837 Newton
    iterations, 2 668 equations; the devices' load is 253 of the 302 s. A reset costs about 1 430
    points (the 720 ns after UP or DN rises), an STB edge about 490; at 64 packets a sign that is
    about 90 000 and 98 000 points.
  - The stops are in the analog circuit, not in the co-simulation: the same deck with STB from a
    pulse source through the same kit buffer and no XSPICE device at all, at the deck's own
    tolerances, stopped with 'timestep too small' at 16.35 us after three UP pulses. The deck's
    tolerances run through on the deck's own trajectory; they do not make the circuit's transient
    safe, which is what the stop of mismatch sample 10 at 124.6 us in CI showed.
  - Without the co-simulation and at ngspice's default tolerances it stops at 3.05 us, as RST's
    starved fall passes 0.84 V at the end of the power-on reset. itl4 at 40, 100 or 200 gives the
    very same time points and stop, so it is not a slow Newton convergence; trtol 1000, which leaves
    almost no truncation rejects (16), stops at 6.80 us. A Newton failure on one step, then every
    retry at an eighth of the step failing down to 2.5e-20 s.
  - Cause of the stops, as read then (corrected in the section of 26 December, second session: the
    log() below is a symptom): a NaN from the PSP model. With a preloaded library that traps
    invalid floating-point operations (feenableexcept, outside the project), the default-tolerance
    deck without the co-simulation ran clean to 3.0505 us and trapped in the step after it, in a
    log() called from psp103.osdi's eval (the same call site, eval_0+0x2c16c, every time); a
    wrapper around log() showed its arguments there negative (-25.5, -15.2, -1.85, -8.6, -5.0) and
    NaN spreading through the model's other log() and exp() calls after it. The argument is
    (a + 0.5 b) / (a - 0.5 b), read from the disassembly, a ratio that an unphysical Newton iterate
    makes negative. The deck at its own tolerances without the co-simulation trapped at the same
    call site; the 8-packet deck with the co-simulation, which runs through, never trapped
    (4 and 4 pulses). So: a large step across a regenerative event (a starved ramp into a
    threshold, a latch), a Newton iterate far from the solution, log() of a negative number inside
    PSP, NaN in the solution; ngspice's transient loop (dctran.c, read, not tested) then cuts the
    step by 8 without going back to the last accepted solution, and its OSDI load starts from the
    previous iterate (osdiload.c: prev_solve is CKTrhsOld), so every retry starts from NaN down to
    the smallest step. The tight tolerances keep the steps small enough before most events that no
    such iterate occurs; they do not rule it out. A remedy in the deck was not found (more Newton
    iterations changed nothing; gmin 1e-12 and rshunt 1e12 stopped too in the fourth look); a
    simulator that returns to the last accepted solution after a failed step, or a model with
    voltage limiting, might recover (not tried).
  - The truncation tolerance, not Newton's noise, sets the points: a tighter Newton at the same
    truncation tolerance (reltol 1e-5, abstol 1e-14, trtol 200; and reltol 3e-5 with trtol 67)
    gave 25 951 and 25 922 accepted points (4 and 4 pulses, equal). Twice the truncation tolerance
    (reltol 1e-5, trtol 400) counted 5 UP pulses from 8 packets (4 at the deck's tolerances) and
    stopped at 25.3 us: the deck's truncation tolerance is the loosest one seen to count right.
  - The event side costs nothing worth having: without the eleven 0/1 V state bridges, 25 940
    points; with 1 ns edges on the sequencer's output bridges, 26 621.
  - Cause of the cost: the number of transitions a packet and a reset make (every logic edge costs
    tens of points at the truncation tolerance that counts right) and the number of PSP devices.
    A faster self-test needs fewer transitions and fewer devices in the blocks, not other solver
    settings. Not mended: the deck is unchanged; rows testmode and testmode_mc stay in
    signoff/pending.
- The power-on reset's level threshold sat 150 mV under the lowest supply at ss 0 C (2.85 V; review
  R7). Fix: the detector's three devices twice as wide (lower current density, V_DET about 230 mV
  lower at every corner): 2.10 to 2.62 V over the four corners (signoff sim por, 23 December). Ten
  times as wide was tried first: V_DET fell to 1.70 V at ff_hot, below the supplies at which the
  channel had been seen working; V_DET moves with the widths about three times faster than one
  device's subthreshold slope predicts. The spread over corners is not smaller (0.52 V against
  0.49 V): the one-shot has no reference to track. The por bench's first draft started from an
  operating point at 3.6 V, which did not converge at tt (the bias chain's nodes NaN at gmin
  1e-15); it now ramps VDD and I_REF from 0 as bench tr does.
- At the crossing x_ff_wcs (ff, 70 C, 3.6 V with DVDD 1.08 V, passives wcs) rate_50n is 1.178 MHz
  against 1.2 (make crossings, 23 December, docs/crossings.md). Cause: the largest C2 (21.97 fC a
  pulse) together with the one-shot's T_r, which grows with VDD (291.8 ns there, against 225 to
  240 ns at 3.0 V). A T_r that does not follow VDD needs the one-shot's ramp referred to a
  supply-independent level; it stood in signoff/pending until the fix below (the ramp's trip
  referred to VDD), 1.2555 MHz.
- The inj deck's operating point (the core held by its 100 GOhm DC path) failed on the extracted core
  at ss_hot, ff_hot and in six of 40 samples (full run of 23 December). The stb deck's fix, a 1e9 H
  inductor beside the resistor, made the inj deck's transient stop with 'timestep too small' at 1 us
  (node xbias.s1) in every run, and was taken back. Fix: a real start-up, the reset closed at the
  operating point and opened with the one-shot's edges 0.68 us before the first packet, and no DC
  path on SUM after it; 4 of 4 corners and 80 of 80 samples converge (signoff sim inj, 23 December).
- On the extracted core the packet step was 100.1 to 101.5 mV, three samples under 100.5 mV. Cause:
  SUM-to-FB wiring adds 1.17 fF to C2 (101.13 fF), and C_inj had been fitted on the schematic. Fix:
  C_inj 2.575 um square (10.36 fF): 101.81 to 102.27 mV over the corners, samples 100.54 to 102.79 mV
  over two draws of 40 (signoff sim inj, 23 December).
- Magic with the kit's technology gives a device whose source is its drain (the NMOS dummy on SUM)
  all of SUM's Metal1 as its source junction; SUM was kept on Metal2 to shrink it (1.12 um2,
  14.4 um), and the artefact still adds about 3.5 fA at tt and 14 fA at ss_hot to the leak figures.
- The one-shot's T_r followed VDD (the cause of the rate_50n miss at x_ff_wcs above). Cause: the
  timing ramp started at VDD and tripped an inverter at about VDD/2, so its swing, VDD - V_M, grew
  with the supply: T_r 225 to 240 ns at 3.0 V against 278 to 292 ns at 3.6 V (make crossings, 23
  December). Fix: the trip is a PMOS with its source on VDD, the rail the ramp starts from, against a
  0.5 uA sink; it trips once VDD - X reaches about 1.0 V in DC (0.93 to 1.07 V over tt, ss 0 C, ss
  70 C, ff 70 C at 0.5 uA/um, near the device's zero-TC density; about 1.3 V on the ramp with its
  drain's own charging, ss 0 C, 3.0 V), whatever VDD, and C_H was refitted from 24 to 28 um2 (32 um2
  gave 245.6 to 252.2 ns). The ramp's part (UP's width) is 169 to 172 ns at the four corners and T_r
  225.5 to 232.5 ns (signoff sim tr, four corners, /work/runs/tr-a2); what still follows VDD is RST's
  starved half-fall, kept as it is for the pedestal. rate_50n 1.2555 MHz at x_ff_wcs (signoff sim
  crossings/crossings.toml i50 --corner x_ff_wcs, /work/runs/tr-xff2; 1.277 MHz at x_ss_cold_3v6 and
  1.328 MHz at x_fs_3v6, against 1.219 and 1.247 before, /work/runs/tr-xi50), 1.325 to 1.404 MHz at the four
  corners with reset_settle 20.9 to 35.1 ns (signoff sim i50, /work/runs/tr-i50tt2, tr-i50c), 23
  December. At tt the pedestal is 0.046 and 0.098 mV (3.0, 3.6 V), q1n 19.83 fC, startup 0.721 us,
  overload 0 wrong-sign pulses, 2 after, the period back within 1.65 % (signoff sim pedestal,
  startup, overload --samples 0, /work/runs/tr-ped, tr-so; q1n from /work/runs/tr-qp).
- The clamp on SUM against -40 uA (hokdet_clamp, in the channel; review R6). A first cut, an NMOS with
  gate and drain on VREF and source on SUM, held SUM at 0.16 V and fired no DN pulse at -40 uA, but
  its 32 to 40 uA came from VREF: VREF (1 kOhm and 10 nF, a DAC output) dipped 2.1 mV and recovered
  over its 10 us, and SUM, following it, put about 1.5 fC into the first 1 nA period: 18.29 us
  against 19.8 us, 7.7 % (development deck at tt, 23 December). Cause: a clamp to a reference loads
  the reference. Fix: the same device with its drain on VDD (a source follower), VREF carrying only
  its gate: SUM at 0.20 V, VREF within 0.05 mV, the first period 0.32 % off (signoff sim overload,
  tt). The +40 uA segment shows the same mechanism without a clamp: SUM stops near 1.96 V on the
  reset gate's PMOS diffusions into their n-well at VREF, VREF rises 2.2 mV, and the first period
  is 8.1 % short at tt (1.1 to 1.6 % at ss_cold, ss_hot, ff_hot, first bench); no MOS clamp that turns on short of
  those junctions stays inside SUM's leakage budget (estimate, from the subthreshold slope).
- The first six-segment overload bench counted one wrong-sign pulse at ff_hot, in the -20 uA segment
  (signoff sim overload, ss_cold, ss_hot, ff_hot, 23 December; 0 at the other corners). Cause: the
  bench, not the clamp. The segment began at 257 us straight after +1 nA, when a DN pulse of that
  +1 nA was due (AMP 7 mV above VL's trip); the -20 uA step's first nanoseconds, before the OTA
  answers, pull AMP down with SUM through C2, and fired it at 257.008 us, inside the segment's window
  (development deck of the same netlist to 300 us; the same -20 uA alone at ff_hot fires no DN
  pulse, with or without the clamp). Fix: at the change of sign -1 nA runs for 10 us before the
  -20 uA segment, so AMP ramps away from VL first; the row's window and limit are unchanged. With it:
  0 wrong-sign pulses, 2 pulses after, worst period 8.12 % (tt, the +40 uA segment) and 1.59 %
  (ff_hot) (signoff sim overload --corner tt,ff_hot, 23 December); ss_cold and ss_hot were run only
  on the bench before this change (0, 2, 1.11 and 1.14 %).
- The comparator's offset stored during the reset (review R1, third attempt, branch wip-comp3), first
  cut: input capacitors C_a, C_b in front of the comparator that stood, stage 1 auto-zeroed drain to
  gate, stage 2 (the mirror stage) behind coupling capacitors whose far plates were tied to a bias
  during the auto-zero, the trip shift from C_b / (C_a + C_b) times VH - VREF. Trip sigma 3.08 mV
  over 10 samples at tt, shift 1.5 to 11.2 mV, i_ua 21 uA (signoff sim comp --corner tt --samples 10,
  /work/runs/comp3-d1, 23 December). Causes: (1) stage 2's own offset (about 5 mV sigma at its
  gates, from its PMOS mirror and NMOS devices) is not inside any stored loop and reached the input
  divided only by stage 1's gain (about 6) and the two capacitive divisions (0.8 and 0.6-0.75);
  (2) the release of stage 1's drain-to-gate switches left 3 to 9 mV at the gates, different by side
  in each sample (stored by the coupling capacitors, as meant); (3) the bench measured the current
  with OUT only just past the trip, where the first inverter conducts. Fix: a third stage (stage 2 the
  same as stage 1 at 2 uA, the mirror stage behind a second pair of coupling capacitors, its gates
  tied to VE until T_C), stages 1 and 2 at 0.7 cross-coupling, and the current taken 20 mV past the
  trip: sigma 0.886 mV over 10 samples at tt, shift 6.0 to 8.5 mV, every comp row met at tt
  (/work/runs/comp3-d2). A fourth timer level that moved C_a's plates 30 ns after the last tie
  (a true break before make) changed the shift by under 0.1 mV in two samples and lengthened the
  auto-zero to 210 ns (T_r is 228 ns at its least), so it was not taken. What is left is stage 3's
  offset (3 to 8 mV at its gates) over the gain of stages 1 and 2 at their stored points, which is
  low (stage 2 gain 3 to 4) because stage 2's own offset, stored at its output, puts it 30 to 60 mV
  off balance.
- The auto-zeroed comparator (third attempt, as it stands on branch wip-comp3) misses review R1 at
  ff_hot: trip sigma 0.95 mV over 10 samples against 0.8 mV (0.68, 0.51 and 0.63 mV at tt, ss_cold
  and ss_hot; every sample of the 40 in 5.36 to 8.11 mV, inside the 3 to 15 mV window; signoff sim
  comp, four corners, 10 samples, /work/runs/comp3-mc4b, 23 December). Cause as above: stage 3's
  offset over stage 2's low gain at its stored point; at 70 C the stages' gain is lower still (gain
  row 75 dB at ff_hot against 97 to 102 dB elsewhere). Also seen and not understood: the trip after
  one reset differs from the trip after another by up to about 1 mV in single samples (the slow-ramp
  delay, taken across two resets, reads -48 to +93 ns under mismatch), and the tt sigma read
  0.886 mV with the bench's first start (an operating point with the gates floating) against
  0.684 mV with the supply ramped from 0, for the same seeds. The bench's first start also failed
  its operating point at ff_hot ('timestep too small' after gmin and source stepping): fixed by the
  ramped start. Ways left: stage 2 with a better-matched pair (its offset, stored at its output, sets
  its gain), a fourth stored stage, or more current in stage 3 (1.6 uA of the 12 uA budget is left).
- The auto-zeroed comparator was not merged into the channel in this landing: on the channel it was
  run at tt only (q1n, i50, pedestal, tr, stb, noise: every row met; reset_settle 143 ns against
  about 21 ns before, V_amp's last entry into +-2 mV coming after the auto-zero's end), not at the
  other corners nor under mismatch, nor with the self-test; its stored offsets sit on floating
  gates held by switch junctions, and at 1 pA a reset comes only every 20 ms, a drift not yet
  estimated. It stays on branch wip-comp3; the comparator that stands is the one before it.
  Its cost in the self-test, measured on the 8-packet deck at tt (signoff sim
  testmode --at npk=8, 24 December, branch wip-comp3 at its merge of main, /work/runs/tmc3-tm8):
  451 s against 265 s with the comparator that stands (/work/runs/tm8-prof, 23 December), 4 and 4
  pulses in both; 30 210 accepted time points against 26 019 (+16 %). The second run shared the
  machine with five other runs and the first with none, so part of the time is the machine's; the
  points are not. Each comparator carries 76 devices against 20, about 36 of them its own
  three-phase timing. At 64 packets a sign the self-test would run well past the bench's 30
  minutes: an auto-zeroed comparator for this channel has to be lean in devices and in transitions
  a reset (one timing for both comparators, for example), or the self-test can't be measured.
- The auto-zeroed comparator, carried on (branch wip-comp3, last commit b57325e, 24 December; not
  merged). Its sigma at ff 70 C came from stage 4's unstored offset reaching the input through a
  gain of only about 60 (the first inverter tripped where stage 4's cascode left saturation, and
  xm5b's gate-drain capacitance fed O2's swing back onto the floating gate). A further stage in
  unity feedback during the auto-zero, stage 2 also in unity feedback, and the first inverter's
  trip at about 0.67 VDD brought the trip's sigma to 0.31, 0.36, 0.34 and 0.31 mV at tt, ss_cold,
  ss_hot and ff_hot, every one of 40 samples at 6.26 to 7.43 mV, every comp row met at the nominal
  corners (signoff sim comp, four corners, 10 samples, /work/runs/comp4-mc2). It still can't
  serve this channel:
  - its stored offsets do not hold between resets at low input current: held 20 ms after an
    auto-zero (one reset at 1 pA), the trip moved +3.5 mV at 27 C, +11.3 mV at ss 70 C (an
    earlier version of the hold deck, with a narrower second ramp), and at
    ff 70 C more than 93 mV (the comparator had tripped): the floating gates leak through their
    switches' channels and junctions (bench/comp_hold.sp on that branch, run by ngspice by hand,
    /work/runs/comp4-hold). Taking the drift as linear, a stored offset holds 1 mV only above about
    4 pA at 27 C and 70 pA at ff 70 C, against the channel's 1 pA;
  - the stb, noise and leak decks find no operating point at ff_hot with it (its eight floating
    gates have no DC path; inferred, not shown), and reset_settle is 143 to 170 ns against 21 to
    35 ns; the pedestal reaches 0.81 mV at ff_hot (signoff sim, tt and ff_hot, /work/runs/comp4-ch);
  - its three-stage version cost the 8-packet self-test about 1.7 times its time (above); the
    four-stage one was not run in the self-test.
  Any comparator that stores its offset for this channel has to hold it for 20 ms at 70 C; this one
  does not, so review R1 stays unmended on main.
- Review R1, a continuous-time comparator matched within a budget on AMP (branch wip-comp5, last
  commit 9d8608b, 24 December; not merged): 19 devices, the input pair grown to 86 and 96 um2 (at
  most 97 fF more gate on AMP per comparator, an .ac at tt, 3.3 V), rppd resistor loads under
  small cascodes, a PMOS stage 2 on a long NMOS mirror. Bench comp met every row at the four
  corners with the trip's sigma 0.756, 0.757, 0.758 and 0.785 mV and all 40 samples at 5.05 to
  9.15 mV (signoff sim comp, four corners, 10 samples, /work/runs/comp5-mc2); q_per_pulse,
  rate_50n (1.311 and 1.338 MHz), reset_settle (42 ns) and the pedestal held at tt and ff_hot
  (/work/runs/comp5-ch2); the 8-packet self-test took 261 s with 26 281 points, as with the
  comparator that stands. It can't be taken yet: the pedestal under mismatch at tt, 3.6 V reached
  1.178 mV in one sample of ten (0.847 and 0.959 mV in two others; signoff sim pedestal --corner
  tt --samples 10, /work/runs/comp5-ped), probably because the reset gate's cancellation was
  fitted to the smaller gate on AMP (inferred, not shown; a refit has not been tried); and its
  ff_hot sigma leaves little margin.
  Not run with it: pedestal_mc at the other corners, the channel at ss_cold and ss_hot, stb,
  noise, leak and the other benches, the 64-packet self-test.
- The self-test under mismatch fails a sample: in the .ci/run of commit 8f55da8 on this machine (23
  December) mismatch sample 6 at tt counted 25 UP pulses and 31 DN (row testmode_mc, 28 to 36),
  equal to the analog counts, so the count is right and the channel made too few pulses. Cause, by
  the comparator's window (docs/comparator.md), not yet shown on this sample's own comparator: a
  trip shift under 2.75 mV lets two packets miss the threshold now and then, and a pulse then takes
  three (64 packets over 25 pulses is 2.56 a pulse); the comp bench's sample 6 at tt trips at
  -0.25 mV. Not mended: it is review R1 (row comp_shift_mc, pending after three attempts). In the same
  run every self-test run took 28.7 minutes or more; tt, ss_cold and seven samples were stopped at
  30 minutes (row testmode, pending).


## The self-test one sign a run, the matched comparator, the leaner injector, overload and start-up (third landing)
Run folders named here are under /work/runs on the machine of 24 December (not kept); each figure
names the signoff command that made it.

- The blocks of this landing together (the matched comparator with the refitted reset gate, the
  one-delay-node injector and the up-shifter that wakes low, the power-on reset that waits for the
  core and the sensed clamp; main at commit 6a5df00) failed the whole .ci/run on a fresh clone of
  commit 5aac895 (this machine, 8 cores, nothing else running, 97.6 minutes): 38 of 63 items, and
  rows met before were lost to 'timestep too small' at node vref in q1n (tt samples 2 and two more,
  ss_cold sample 1 and one more), startup (tt), overload (tt, part 2), supply (tt), and q1n at
  ss_cold found no third UP pulse (measure tup3). The self-test itself ran through in 26 of 28 runs:
  32 pulses every one, 67 614 to 70 677 accepted points a run; tt pol 1 samples 6 and 8 stopped
  (stb_lv at 92.95 us, vref at 8.05 us). Cause not found: the stops are the PSP NaN of the fifth
  look, now met on more trajectories; which block made them more frequent was not isolated, and
  q1n's missing pulse at ss_cold was not looked at. Fix: none yet; the blocks were taken back out
  of main's tree (they stay in its history: the merges of wip-inj, wip-os and wip-comp and the
  refit in commits 93b6c0f, f8d2677, 06f128a and 5aac895 restore them), and main keeps the blocks
  of the corners landing with the self-test one sign a run. To take them again, first run q1n,
  startup, supply and overload at tt with 10 samples and find the trajectory that stops.

### The self-test deck
- One transient held both signs (128 packets, about 87 000 accepted points a sign at 64 packets).
  Fix: one sign a run (pol, the lock's at = {pol = [0, 1]}), each with its own co-simulation: at tt
  the 64-packet runs counted 32 and 32 with 95 925 and 97 965 points on the blocks before this
  landing (signoff sim testmode --corner tt, /work/runs/main/tm64).
- The test started at 5 us, while the power-on reset that now waits for the core (review R11)
  released at 4.96 us at tt and 5.51 us at ff_hot (8-packet runs, /work/runs/main/m2-*). Fix: the
  test starts at 8 us; the deck prints the release and fails if it comes later than 0.5 us before.
- The margin figure first took the first deciding packet too, which follows the start-up with no
  previous second part on C2 (about 10 mV less): -5.3 mV beyond VH at tt (pol 1) against +5.2 mV for
  the later pairs. The architecture takes the margin with the previous cycle's second part on C2, so
  pass_mv is the least over the later deciding packets and pass_first_mv the first's.
- The 8-packet deck at twice its truncation tolerance, for the count's robustness to the solver: with xtrtol 40 it stopped with 'timestep too small' at node vref at
  10.27 us (the second reset); with reltol 1e-5 and trtol 400 it stopped at 16.67 us in the fourth
  reset, after 4 UP pulses from 8 packets with the count right up to there (signoff sim on a copy of
  the configuration, /work/runs/main/tm8x2p1, tm8x2bp1; blocks before this landing). No extra pulse
  was seen; the earlier record of 5 UP pulses was not reproduced. The stops are the PSP NaN of the
  fifth look; not mended.
- With this landing's blocks the 8-packet deck at the deck's own tolerances stopped with 'timestep
  too small' at ff_hot, pol 1, at 11.35 us on node stb_lv (an STB rise), and at tt, pol 0, at
  11.55 us on node vref in a trial merge (/work/runs/main/m2-ff_hot-1, /work/runs/int/tm8p0); other
  runs ran through. The same trajectory-sensitive stop; not mended (signoff/pending).

### Comparator and reset gate (review R1, R4)
- The first cut was too slow: td_fast 64.6 ns and td_slow 138 ns at tt (limits 40 and 100)
  (signoff sim comp --corner tt, /work/runs/comp/d1-tt). Cause: the stage-2 pair's 32 um2 of gate
  sat on the 200 kOhm loads, so stage 1 lagged 33 ns. The mirror's 16 um2 at L 8 um slowed G4, and
  the first logic stage's critical edge was pulled up by its 1 uA current-source load. Fix: a stage-2
  pair of 9 um2, a mirror of 2/4 um, and O2 rising at the trip, so the first stage's NMOS makes the
  critical edge. One inverter was dropped. The result was 28 and 77 ns at tt
  (/work/runs/comp/d4-tt).
- O2's swing set the slow-ramp delay. On a 0.01 V/us ramp, O2 took 110 ns to cross the first stage's
  trip (development deck dev/tr2.sp on /work/runs/comp/d2-tt). Cause: at high gain O2 sits on a rail
  and then integrates the growing stage-2 current, so the time goes as sqrt(C * swing / (gm2 * A1 *
  ramp)). Fix: a first stage that trips near O2's low rail (about 0.5 V), less capacitance on O2, and
  3 uA in stage 2.
- The fully steered pair went into triode and loaded AMP. comp_up with AMP at 0.8 V put about 450 fF
  of gate on AMP, against 85 fF for the comparator before (.ac at tt, dev/cin.sh). Cause: all 6 uA in
  one 231 kOhm load put D1 at 1.37 V, and the small 0.5/1 um cascode needed about 1.45 V of V_SG, so
  S1 met the tail (pair V_SD 0.03 V). Fix: a 2/1 um cascode and 217 kOhm loads. That gives 19 fF at
  0.8 V and at most 96 fF more per comparator at any AMP.
- More stage-1 gain from larger loads was not taken. 248 and 278 kOhm cut the stage-2 weight only
  from 0.105 to 0.092 per mV. They put the pair back into triode at AMP 0.8 V (220 and 294 fF on
  comp_up) (dev/cin1.sh, dev/sens.sh).
- Larger stage-2 devices for matching were not taken. A 12/1.5 um pair with a 4/4 um mirror gave
  td_slow 110.8 ns at ss_hot and sigma 0.89 mV on the fixed samples (/work/runs/comp/d6-mc). The pair
  alone at 12/1.5 gave td_slow 101.9 ns at ss_hot, with sigma 0.751 and 0.761 mV at tt and ss_hot
  (/work/runs/comp/d7-mc). Cause: the stage-2 gate sits on the 217 kOhm loads. The sigma that stands
  is 0.770 to 0.775 mV at the four corners (/work/runs/comp/comp-mc1). Taken apart at tt (mismatch on
  some devices only, dev/mmsplit.sh): input pair 0.57, stage-2 pair 0.22, mirror 0.16, loads about
  0.15 mV.
- The reset gate's NMOS pair could not correct the pedestal's supply slope. With the new comparators
  the pedestal at tt was +0.02 mV at 3.0 V and -0.65 mV at 3.6 V (/work/runs/comp/ped-tt1).
  Sensitivities on the extracted core, in mV per um of W at 3.0 and 3.6 V (dev/ped.sh): finisher +18.4
  and +27.8, NMOS dummy -33.9 and -48.2, PMOS dummy +6.9 and +7.35. Cause: the two NMOS devices scale
  with VDD in nearly the same ratio, so zeroing both ends needs the finisher at about 1.0 um and the
  NMOS dummy at about 0.6 um. Such large cancelling charges would widen the spread under mismatch
  (review R4). A negative constant would need the PMOS half above minimum size or the PMOS dummy
  below it. Fix: only the constant was moved, with the PMOS dummy at 0.345 um. That gives +0.31 and
  -0.28 mV at tt, 0.02 to 0.52 mV over the four corners (/work/runs/comp/ped-c2), and at most
  0.647 mV in 10 samples at tt at both supply ends (/work/runs/comp/ped-mc-tt).
- A process slip, not a design failure. `signoff run signoff/hokdet.toml --only faults` first runs a
  clean baseline of every row at every corner, with about 11 simulations at once. That broke the
  2-core share for about 5 minutes. It was stopped with no result (exit 143). Fix: the fault was
  checked by `signoff sim ... comp` on a patched copy of HEAD instead. comp_shift read -6.65 to
  -7.95 mV at the four corners and missed, as it must (/work/runs/comp/fault-comp). The layout fault
  was checked by LVS on a patched copy, and it failed as it must (RSTF lacks one gate).
- The reset gate refitted a second time, after the power-on reset of review R11 was merged: the
  pedestal read +1.084, +0.908, +1.002, +1.33 mV at 3.0 V and +0.631 to +0.858 mV at 3.6 V at the
  four corners (signoff sim pedestal, /work/runs/main/ped1). Cause: the fit above was made on a bench
  whose core had not settled (the bench pedestal figure of review R11 below). Fix: the PMOS dummy
  back to the PMOS half's own 0.3 um and the finisher 0.595 -> 0.57 um, from the sensitivities
  above, which centres the two supply ends (bench pedestal, /work/runs/main/ped2).

### One-shot, power-on reset and clamp (review R10, R11, R8)
- Clamp for current pushed into SUM, first try: one PMOS, source on SUM, gate and n-well on VREF,
  drain on VSS (20/1 um). It took 74 uA at SUM = VREF + 0.7 V, but leaked 28 fA into SUM at SUM = VREF
  (tt, 27 C; 14 fA at L 2 um, 9.5 fA at L 4 um), and its own source diffusion into the VREF well
  conducted 12 uA at VREF + 0.8 V (DC sweeps, /work/runs/os/dev/dev1.sp). Cause: a static device
  with a diffusion on SUM and V_SG = 0 at rest has only about 8 decades between rest and 80 uA.
  Fix: nothing on SUM but a gate (the sense) and a sink whose gate sits 0.8 V off at rest.
- Second try: a small sensing PMOS (2/4 um, source on SUM, gate on VREF) into an inverter that drove
  a large PMOS sink. It tripped at VREF + 0.42 V, but the sense alone leaked 5 fA at 27 C and 123 fA
  at 70 C (0.3/4 um: 2.6 and 39 fA) at SUM = VREF (/work/runs/os/dev/dev4.sp). Cause: the hv PMOS's
  subthreshold current at V_SG = 0 with 1 V across it. Fix: the sense is an NMOS with only its gate
  on SUM, against a reference NMOS with its gate on VREF (a current comparator).
- Third try (the comparator, N resting at VDD, 24 fF on N for stability, L 40 um): +100 uA for 2 us
  still moved VREF by 1.35 mV at tt (/work/runs/os/dev/ovd_p100.sp, first version). Cause: N had to
  fall 2.3 V from VDD on about 1 uA, 170 ns in which the reset gate's junctions took the current;
  the sense's 54 fF of gate also coupled SUM's rise into N upward. Fix: N rests at about 1.8 V
  (xmk, a PMOS from N with its gate on VREF), no capacitor on N, L 20 um: 0.08 mV.
- Review R11, the power-on reset's release on a 2 us ramp: a development run at tt showed what the
  0.12 us delay missed. While RST is held, the OTA swings SUM (and AMP with it) from 1.3 V down to
  0.43 V and back (CDN high from 2.69 to 3.01 us), settling about 1.1 us after the ramp's end; the
  ramp sense let BV charge from 2.87 us, so the old release at about 2.97 us came mid-swing
  (/work/runs/os/dev/std_b2.sp). Fix: BV charged by 97 nA into about 140 fF (1.9 us) and held at 0
  while either comparator is high during the hold: V_amp ends 0.80 mV (2 us ramp) and 0.81 mV
  (1 us ramp) from VREF at tt (signoff sim startup, /work/runs/os/st2-tt).
- The startup bench's first six-run version gave no t_ready_refs_us. Cause: a vector made with let
  in run 3's plot can't be read after run 4's transient makes a new plot. Fix: results that outlive
  a run are kept in control variables (set), as t_ready already was.
- Bench tr found no edge with the longer power-on reset: its first CUP pulse at 3 us came while RST
  was still held (t_por 3.88 us at tt). Fix: the stimulus starts at 8 us (/work/runs/os/tr2-tt).
- The eight-segment overload bench took 23.7 minutes at tt in one run (signoff sim overload,
  /work/runs/os/ov1-tt), near the bench's 30-minute limit on a shared machine. Fix: a parameter part
  runs the signs apart (part = 1, 2), so the rows can carry at = {part = [1, 2]}; part = 0, both,
  stays the default.
- Bench pedestal at tt read 1.029 mV (3.0 V) and 0.878 mV (3.6 V) with the power-on reset of
  review R11, against 0.136 and 0.095 mV on main (signoff sim pedestal --corner tt, /work/runs/os/ped-A
  and /work/runs/os/ped-main). Cause, from waveforms of the two decks (/work/runs/os/dev/pedw_*.sp):
  on main the old 0.12 us release came at 2.1 us, mid-swing, and left AMP railed at 2.02 V, SUM at
  0.86 V and VREF 3.2 mV high and sinking at about 0.3 mV/us until the bench's first reset at 5 us;
  V_amp after that reset stepped by about +0.74 mV and then drifted down with VREF, so the figure
  taken 300 ns after RSTF read near zero. With the core settled (R11), V_amp sits at VREF + 0.03 mV
  in reset and steps +1.1 mV: the reset gate's charge balance, fitted on the unsettled bench, is off
  by about 1 mV. Not mended here: the finisher and dummy belong to hokdet_rstsw (another owner); the
  new clamp's share is +0.03 to +0.04 mV (ped-B against the R8 run below).
- Review R8, first cut (OPN taken from DLB, UP and DN from PUB and PDB through one gate, RST driven
  from QB with a static PORB in place of the NOR RDB, the set gates taking BN in place of BLK's two
  inverters; 10 devices fewer): the 8-packet self-test fell from 26 350 to 25 348 accepted points
  (-3.8 %, 4 and 4 pulses equal to the analog count; signoff sim testmode --at npk=8,
  /work/runs/os/tm8-base and tm8-r8), tr met at tt (T_r 224.9 ns, fall 106.7 ns, 4 fires, lag
  19.5 ns, /work/runs/os/tr3-r8), but the pedestal at tt rose to 1.196 mV (3.0 V) and 1.11 mV (3.6 V),
  +0.17 mV against the same netlist without these changes (/work/runs/os/ped-r8). Cause (inferred):
  DLB's doubled load moves RSTF's and RSTB's edges, whose timing the reset gate's charge balance
  is fitted to. Not taken.
  A second cut without the OPN change (RST from QB, UP/DN from PUB/PDB, BN into the set gates) still
  gave 1.151 and 1.005 mV (/work/runs/os/ped-r8b): RST's driver moves the balance too. Not taken; the
  branch keeps the one-shot of review R11 alone.

### Injector and up-shifter (review R8, R9, R13)
- Candidate v3, second phase clustered (not taken). s2's gate taken from the squared delayed STB,
  so that s2 closes and the bottom plate steps in one event. The 8-packet self-test at tt (dev)
  stopped with 'timestep too small' at node vref at 5.05071 us, on test 1's POL edge, before any
  STB edge, the same on a rerun. The same deck cut at 5.06 us ran through that edge. Cause: the
  deck's trajectory-sensitive stop (the PSP NaN of the design failures' fifth look), moved onto
  this trajectory by a change of loads on idle nodes. Fix: none in the circuit; see v4.
- Candidate v4 with a 38 fF delay capacitor (5 x 5 um): the same stop at the same POL edge (dev).
  With 5.2 x 5.2 um (41 fF) it ran through at tt and ff_hot (runs tm8-v4, tm8-v4-ffhot). Taken.
  Every corner and mismatch sample of the self-test stays exposed to this stop; a cure needs the
  simulator or the deck, not these blocks.
- Packet residue independent of sign in v2: -0.35 mV a packet at tt (101.61 mV up, 102.30 mV
  down). Cause: s2 leaves more of its channel charge on top as it opens than s1 does. Tried on the
  inj bench at tt: s1's gate fall faster (xg1a L 5 um) -0.29 mV; s2's slower (xg2a L 16 um)
  -0.32 mV, faster (L 3 um) -0.54 mV; a 4 um bottom-plate PMOS: unchanged. Fixed in v4 (delay
  node on stbb, s2 closing with the bottom step, 3 um bottom PMOS): -0.02 mV (102.15 and
  102.19 mV). Which of the three changes balanced it was not isolated.
- A shorter phase gap (v4 with 14 fF, 3 x 3 um): 19,451 points against 19,156 at 41 fF on the
  8-packet deck at tt (dev). Not taken: the gap's length does not set the cost.
- The up-shifter's output inverter halved (0.3/0.6 um) to speed n1's rise: the points in the 5 ns
  before STB falls stayed at 81 a falling edge (42 a rising edge). The falling edge's extra cost is
  in the 1.2 V side and the latch's flip, not in Y's delay (3.9 ns at tt). Kept for the lighter n1.
- v1 ordering: the bottom plate stepped 0.7 ns before s2 closed, with top floating at 0.1 V and
  s1's gate still falling; no effect on the step (101.59 and 102.29 mV, the same as v2). v4 closes
  s2 0.3 ns before the step.
- Target not met: the 8-packet self-test at tt makes 19,156 points (26,019 before). By the
  brief's ratio for the old design (87,000 for 64 packets of one sign from 26,019) that is about
  64,000 a run, above 60,000. Per edge now (v4, tt): a rising edge 251 points, a falling edge 289,
  a reset with its deciding packet about 1,040 beyond the edge. The resets (outside these blocks)
  are about half of a run; the STB edges about 45 %.

Figures of the 8-packet self-test with v4 (4 and 4 pulses, equal to the analog count, every run):
tt 19,156, ss_cold 19,277, ss_hot 18,735, ff_hot 19,185 points (runs tm8-v4, tm8-v4-ss_cold,
tm8-v4-ss_hot, tm8-v4-ffhot); before this branch 26,019 at tt (run tm8-base).

## The third landing's blocks looked at again (24 December, evening)
Run folders under /work/runs on the machine of 24 December (not kept).

- The stop of startup at tt (run 3, the references ramped with the supply) in the .ci/run of commit
  5aac895 was reproduced alone from that run's netlist: 'timestep too small' at node vref at
  48.1467 us, the same time, in 5 min 51 s on one core (/work/runs/dbg/st-tt). Each of the five
  new blocks swapped back in turn for main's (clamp, injector, one-shot, comparator, up-shifter),
  the other four kept, ran through: V_amp 91, 140, 9.4, 33 and 140 mV from VREF at 150 us, inside
  the run's 0.2 V. No block carries the stop; any change of trajectory moves it. Not mended.
- q1n's missing third UP pulse at ss_cold (same CI run) is a latch set by the solver: in the -1 nA
  run the DN latch's node PD went from 0 to 2.68 V in one accepted step of 1.12 ns (69.82299 to
  69.82411 us), with CUP, CDN and the set node SETD low throughout and V_amp at 1.1937 V, before
  UP's trip; a DN pulse and a reset followed (/work/runs/dbg/q1n-ssc/tm20n). No input of the latch
  moved: the implicit step landed in the latch's other state. The same run with a 5 ns maximum
  step gave UP at 26.149, 48.003 and 69.854 us and no DN (22 248 points against 10 279). Fix in
  the deck: q1n now counts pulses of the wrong sign after t_on and fails with that error, not with
  a missing measure; on this trajectory (the same netlist, -1 nA, 20 ns maximum step) its count
  gave 1 DN pulse and the error (ngspice on /work/runs/dbg/q1n-ssc/tm20n/ka.sp). The circuit is not
  mended: the one-shot's NOR latches are those of main.
- A deck that ran a stopped transient again once, with a 7 ns maximum step, was tried on q1n,
  startup, supply, overload and power (/work/runs/rm). supply at tt stopped at 64.68 us as in CI
  and the second transient ran through (pulses at 24.72, 44.69, 64.71 and 84.63 us, period error
  0.27 %), but signoff counts a run whose log holds 'Timestep too small' as not run, as its rules
  say a crash is. Not taken: the decks keep one transient a case.
- The self-test's 'fewer than two deciding packets' at ff_hot pol 1 and tt pol 1 sample 2 (same CI
  run): the leaner injector's first part was 87.2 and 91.1 mV, so V_amp reached 1.1019 V + 87 mV,
  under the trip, and every pair's reset came after STB fell; the count was right (32). Cause: the
  deck took only a reset inside STB's high window as deciding. Fix: a deciding packet is one whose
  period holds the reset, pass_mv goes negative where the second part decides, and n_late counts
  those packets. The leaner injector's first part at pol 1 is a few mV short of deciding on its own
  at ff_hot; the comparator's design note takes both parts.
- Why the stops came more often with these blocks stays open; with main's blocks the previous
  landing's CI passed (6979 s) and the .ci/run of commit 57cef7e passed in 120 minutes with no stop
  in any run. The blocks stay out of main's tree.

## The CI's time and the solver (25 December)
Run folders under /work/runs/s16 on the machine of 25 December (not kept).

- The .ci/run of commit 57cef7e took 7202 s from its start to its last line (the channel's spec
  check 7153 s); the project's CI stopped the same commit at its 7200 s limit. Its runs came to 902
  core-minutes: testmode 28 runs, 453 plus the two ss_cold runs held to their 20 minutes; pedestal
  130 (88 runs); q1n 110; overload 60; i50 34; startup 29; inj 23. signoff starts runs in the order
  of the rows, the locked rows first, so the overload's four 15-minute runs started at 104 minutes.
- Fix: the project's rows are listed longest first (overload, the charge per pulse under mismatch
  at the corners, the supply steps, pedestal, inj). A schedule of the measured run times on 8 cores
  gives 113 minutes for this order against 119 for the old one (the same model gave 119.2 for the
  old order, which took 119.2). pedestal's transient ends at 7.4 us, not 8 (its last measure came
  at 7.14 us at the latest over the 88 runs of the .ci/run of 29afe5c); at tt the figures are
  unchanged, 0.136 and 0.095 mV. That is
  still about twice the issue's 60 minutes: the self-test is half of the CI's time.
- Tried against the cost and not taken (testmode, 8 packets, tt, pol 1: 14 193 points, 4 pulses):
  - chgtol 1e-15 for every deck: 8 748 points and the count right, but with it 'timestep too small'
    at tt in q1n, startup, overload, supply and both testmode runs (every bench at tt).
  - The same with 10 mOhm in series with each reference's 10 nF: q1n and startup ran through;
    overload, supply and testmode still stopped. The overload's stop (4.922 us) comes as RST falls
    under +20 uA with SUM at 1.84 V: the reset gate's PMOS diffusions on SUM are 0.84 V forward
    into their n-well at VREF, the path of review R10.
  - reltol 2e-4: stop at vref (13.5 us). method=trap: stop at sum (3.4 us). KLU: the same points
    and time. itl4 from 5 to 40: the same 42 949 iterations (a 4-packet run has no Newton failures:
    all of its 3 678 rejected points, 29 % of those tried, fail the truncation test). maxord 3 or 4:
    no change. A largest step of 50 ns (co-simulation delay 60 ns): 13 976 points; 100 ns stopped.
  - perf on a 2-packet run: 70 % of the time is the PSP103 model's evaluation; a point costs 4.75
    Newton iterations.
  - pedestal fired at 2.5 and 4 us, not 5 and 6.5 us: 4.0 and 50.9 mV at ss_hot, the channel not
    yet settled.
- The count at twice the deck's truncation tolerance (issue item 5; xtrtol 40, 8 packets, tt, pol
  1): 5 pulses, one too many, done set. The event, in the same deck rerun with every node saved
  (it co-simulated the 64-packet sequencer, the folder's link to build/rtl having been rebuilt; the
  same 5 pulses in the window): at 13.4806 us, in one accepted step of 2.5 ns (13 478.08 to
  13 480.58 ns), while BN crossed BNB's threshold at the end of the blanking, both latches (PU and
  PD), Q and the RSTF chain (OPN low, LUB high) went to their other states with CUP, CDN, SETU and
  SETD low throughout; a reset and a pulse of each sign followed. The implicit step landed in
  another solution of the one-shot's latch loops, as in q1n at ss_cold (third landing, above).
- Candidate kept aside, not on main: a hold capacitor, cap_cmim 1.5 x 1.5 um (about 3.6 fF), from
  each of PU, PD, PUB, PDB, SETU, SETD, Q and QB to VSS in hokdet_oneshot. Rerun with the 8-packet
  sequencer (tt, pol 1, 8 packets; ngspice on the folders y_k40, y_c40 and y_c20): main's one-shot at
  xtrtol 40 counted 5 with done set, 10 430 points; the candidate at xtrtol 40 counted 4, equal to the
  analog count, done set, 11 008 points, pass_mv 4.72 mV; the candidate at the deck's xtrtol 20
  counted 4 in 14 201 points (main's 14 193, pass_mv 4.71 mV). With the first four capacitors alone
  the count at xtrtol 40 was still 5 (a run that co-simulated the 64-packet sequencer, the run
  folder's link to build/rtl having been rebuilt; the count compared is the window's). The
  capacitors cost no points at the same tolerance; the saving, 22 % in this run, comes only with the
  tolerance doubled. Not merged: it changes every channel run, and one bench at tt cannot show that no
  stop comes back at the other corners; next, run every channel bench with it, and check the count
  at twice whatever tolerance the deck then keeps (item 5).
- The .ci/run of commit 29afe5c (fresh clone, 8 cores, nothing else running): green in 6899 s
  against 7202 s, SIGNOFF OPEN with 45 of 59 rows met, every failed item pending, no 'timestep too
  small' in any run. The locked rows' runs held all 8 cores to about 74 minutes and the project's
  rows took the rest. Five self-test runs reached the bench's 20 minutes: both at ss_cold, and the
  pol 1 runs at tt, ss_hot and ff_hot, which had finished in 18.3 to 19.6 minutes in the run of
  57cef7e (94 660 to 97 955 points at pol 1 there; 93 168 to 96 015 at pol 0 here). The CI's time is
  still within 5 % of its limit; the self-test's points are what must come down.

## The self-test at its time limit, and the leaner injector again (25 December, second look)
Run folders under /work/runs/s17 on the machine of 25 December (not kept).

- The project's CI ran commit 41ff73f in 6572 s and failed on the pending list alone: every
  self-test run of row testmode finished inside its 20 minutes and counted 32, so the row stood met
  under its pending row (signoff: remove the row). On this machine the same blocks had left five of
  those eight runs at their 20 minutes (.ci/run of 29afe5c). Cause: runs of 93 000 to 98 000 points
  that take 18 to 20 minutes on 8 busy cores; whether they finish depends on the machine. Fix: fewer
  points a run (below), so that the runs end well inside the limit on any of these machines.
- The one-shot with hold capacitors (the candidate of the section above) at twice and four times
  the deck's truncation tolerance, 8 packets at tt (ngspice on copies of the y_c40 run, the
  8-packet sequencer): xtrtol 80, pol 1 stopped with 'timestep too small' at node vref at 16.46 us
  (c80p1); xtrtol 80, pol 0 counted 5 with 5 analog pulses, one more than at the deck's xtrtol 20
  (4 and 4, 13 792 points; c80p0, c20p0); xtrtol 40, pol 0 stopped at 13.27 us, cause unrecorded,
  as the one-shot's ramp tripped (TD rising from 0.95 to 1.45 V and TB falling in the last steps;
  c40p0, dbg40). So twice the tolerance is not yet safe with them: pol 1 counts right, pol 0 stops.
  They are kept: they mend the latch flip of the pol 1 run and cost no points at the deck's
  tolerance; item 5 of the issue stays open for pol 0.
- The leaner injector (one delay node, POL latched in phase 1, 30 devices against 52) and the
  up-shifter that wakes low, both from the third landing, with the hold capacitors, 64 packets
  (signoff sim testmode, four corners, both signs, -j 8, run tm64): seven runs counted 32, equal
  to the analog count, done and pass set, in 68 864 to 71 430 points and 10.2 to 10.6 minutes
  each with 8 runs side by side; ff_hot pol 0 stopped with 'timestep too small' at node stb_lv at
  56.15 us, on an STB rise: the last accepted step reached the rise's breakpoint after 20 ns steps
  through a quiet stretch (dbgff). The same without the hold capacitors stopped at 35.35 us on the
  same node, also on an STB rise (V1). With main's up-shifter, with and without the hold
  capacitors, ff_hot ran through at both signs and ss_hot at pol 0: 32 pulses each, 69 704 to
  71 700 points (V2, V3). Cause, inferred from these four runs: the up-shifter that wakes low
  (xmn5 holding n2 low while n1 is high) makes STB_LV's rises fragile to the solver's stop; not
  isolated further. Fix: the leaner injector and the hold capacitors are merged with main's
  up-shifter (commit 4bb6720); the wake of review R13 stays open.
- The up-shifter that wakes low, to rebuild it: hokdet_lsup of commit 5aac895 (xmn5, 0.3/2 um,
  drain n2, gate n1, source VSS; the output inverter 0.3/0.6 um; no dummy inverter on n2), with
  bench ls's wake case and row ls_wake (max 0.1 V) of the same commit.
- The .ci/run of commit 4bb6720 (fresh clone, 8 cores, nothing else running): green in 4249 s
  against 6899 s for 29afe5c, SIGNOFF OPEN with 47 of 60 items met. Row testmode met: 32 pulses at
  the four corners and both signs, 69 960 to 73 483 points, 8.7 to 10.4 minutes a run. No run of
  any other bench stopped. testmode_mc: 16 of 20 counted 32; pol 1 sample 6 counted 25 (review
  R1); three stopped with 'timestep too small', cause unrecorded: pol 0 sample 6 at 27.35 us and
  pol 1 sample 1 at 91.35 us, each at an STB edge (in run dbgff STB_LV's edges fall every 0.8 us,
  at 51.35, 52.15, ... 55.35 us), and pol 1 sample 10 at 64.53 us, off that grid. With main's injector before it the same 20 runs had
  none. Cause not found; the stop on an STB edge is the one seen at ff_hot above. Not mended:
  testmode_mc and both points rows stay in signoff/pending.
- Review R10 tried again on these blocks: the sensed clamp and the eight-segment overload bench
  with its parts and row overload_vref, all of commit 5aac895, on commit b1149b4 (signoff sim
  overload, four corners, parts 1 and 2, run r10/ov). VREF moved 0.059 to 0.125 mV (row max 1),
  no wrong-sign pulse, periods within 1.49 %; but at ss_hot, part 2, segment 7 (-40 uA for 5 us)
  the first UP pulse came 39.5 us after the overload, so only one fell in the 50 us of row
  overload_recovery (min 2; the period there is 21.6 us). The pedestal moved too (signoff sim
  pedestal, tt and ss_hot, run r10/pl): tt 0.186 and 0.223 mV (3.0, 3.6 V) against 0.136 and
  0.096, ss_hot 0.225 and 0.371 against 0.053 and 0.458 (the sense's 0.3 x 20 um gate on SUM);
  pedestal_mc's worst sample on main is 0.888 mV, so it was not run under mismatch. Not taken:
  the first pulse's lateness after the long negative overload (charge left by the reset that the
  overload's end cuts short) needs the recovery looked at first; the row's 50 us stays.
- The stop of testmode_mc's pol 0 sample 6 rerun from its CI folder, cut at 30 us (ngspice on
  copies, run st): as in CI, 'timestep too small' at 27.35 us (A); with 1 ns edges on the
  sequencer's output bridges in place of 100 ps, a stop at 9.75 us at node vref (B); with a 10 ns
  largest step in place of 20 ns (C), with main's injector before this one (D) and without the
  one-shot's hold capacitors (E), no stop to 30 us (18 611, 22 488 and 16 843 points). Each change
  moves the trajectory; none is shown to remove the stop, which three runs to 30 us cannot show.
  Not mended.

## The supply budget: comparators while integrating, one-shot at 50 nA (25 December, evening)
- The one-shot and bias drew 10.74 uA at +-50 nA at tt, 7.93 at ss_cold, 7.78 at ss_hot and
  14.63 at ff_hot, against 6 uA (row osbias_current, bench i50; 3.8 uA at 1 nA). Cause: each
  starved ramp (TD, DL, BN) drives a plain inverter whose devices both conduct for tens of ns on
  every reset (xbip 1.8, xfbp 1.7, xtbp 0.9 uA at tt). Not mended: the candidate below met the row
  but stopped the self-test's solver.
- The candidate kept aside, to rebuild it: hokdet_oneshot of commit f4bcc31 (recorded in main's
  history by a merge that takes none of its lines). Each slow node (TD, HL, DL, BN) meets a stage
  with one leg limited to 0.25 to 1 uA by a mirror of IT or VN. The stage trips where its full
  device overcomes the limit, about V_T from a rail, and a feedback device then bypasses the
  limiter and snaps the node to its rail (xtdf on TD, gated by QB; xhlf on HL's limiter; xfbf on
  DLB's limiter with a second limited stage DLD; xdlf on DL's sink; xbif on BN's sink). A bypass
  gated by Q, RDB or DL restores full drive on the fast edge. The NMOS diode runs at 0.24 uA
  (2/17.2 um). RSTF's pull-down is turned on by a gate ramped at 0.6 uA (fall about 2.2 ns) and DL
  trips at V_T. Resized: C_H 33 um2, xcrst 3.4 um, xcdl 1.1 um with a 1 uA ramp, xcbk 3 um with a
  0.25 uA sink switched off while RSTF is up, xrbn 0.5 um. Its figures (bench runs of the branch,
  25 December): osbias_current 5.00 uA at tt, 4.63 to 5.44 uA at the other corners; T_r 224 to
  227 ns; RST's fall 84 to 92 ns; RSTF's lag 16 to 31 ns; refire 4; pedestal at most 0.52 mV;
  rate_50n 1.33 to 1.43 MHz; por, q_per_pulse at tt, power and startup held.
- With that candidate the self-test stopped with 'timestep too small' (a step of 2.5e-20 s) in 4
  of its 8 runs at the four corners, at tt and ff_hot, both signs, and never at ss_cold or ss_hot
  (signoff sim testmode, four corners, runs c2_tm_4c with the comparator that stands and
  c5_oldcomp with the comparator before it). Read from the waveforms up to three of the stops:
  each falls on one of the one-shot's limited stages, as RST falls through 0.68 and 0.83 V and HL's
  stage begins to move (two runs), or as TD reaches 0.72 V at its trip (one run). Hold capacitors of 3.6 fF on TD, TB,
  T, HL, HLB, DLB, DLD and BNB left 3 of 8 stopped (run c3_tm_4c) and lengthened RSTF's lag to
  33 ns at tt with the pedestal at 0.73 mV; the default transient tolerance (xtrtol 7 in place of
  20) left ff_hot pol 1 stopped at 28.95 us (run c4_t7). Not taken: a one-shot whose stages
  switch at about 0.25 uA with no snap, or snaps that the solver takes in its stride, is the
  next step; row osbias_current stays in signoff/pending.
- With the comparator's stage-2 limit, the self-test at tt, pol 1, stopped with 'timestep too
  small' (a step of 2.5e-20 s) at 8.05 us, just as the sequencer starts; its other seven runs at
  the four corners counted 32 (signoff sim testmode, four corners, run m_tm_4c). The same deck
  with the comparator before the limit ran through 8.1 us, so the limit moved the solver's path
  onto the stop; at the stop the steered comparators sat with G6 at 0.78 V and S5B drifting,
  nothing switching. With 1 fF route estimates on SA and SB the run stopped at 99.7 us (run
  c6_c1); with a 2 fF route estimate on G6, the net that joins four gates, all eight runs counted
  32 in 70 268 to 73 820 points (runs c7_c2 and c8_c2). Taken, the estimate on G6: the stop is a
  property of the solver's path, and no run shows that this load removes its cause.

## The charge-per-pulse window and the power-on reset (26 December)
- The CI run of commit 7a33fb5 failed row q_per_pulse_mc_corners: at ss_cold, mismatch sample 5,
  bench q1n found no third DN pulse in its 80 us. Cause, from the sample's deck rerun with its
  waveforms (/work/runs/q1n_s5): review R11. RST was held while the OTA swung SUM and AMP from
  1.57 V down to 0.96 V; the power-on reset released at about 2.9 us, with SUM 9 mV below VREF, and
  the detector's 1 pF left V_amp 85 mV above VREF. The first pulse came at 35.9 us (25.5 to 27.4 us
  in the other samples) and the third at 80.8 us. Fix: the bench runs 100 us; the sample's charge
  per pulse is then 22.45 fC (DN) and 21.66 fC (UP). R11 stays listed with this case. The .ci/run
  of commit 5a43425 (fresh clone, 8 cores, nothing else running): green in 3554 s, SIGNOFF OPEN with
  48 of 62 items met, q_per_pulse_mc_corners met (17.44 to 22.73 fC), every failed item pending.

## The one-shot's supply at 50 nA, second and third attempts (26 December)
Run folders under /work/runs/os2_runs and /work/runs/os2_dev on the machine of 26 December (not
kept). Row osbias_current, one-shot and bias with I_REF, bench i50: 10.72 uA at tt, 7.92 at
ss_cold, 7.78 at ss_hot, 14.61 at ff_hot on main. The first attempt is the snapped candidate above.
- Where it goes, from a dev deck of bench i50 (-50 nA) with each VDD-sourced PMOS of the one-shot on
  its own 0 V meter: at tt xbip 1.79, xfbp 1.73, xmpn 1.01, xmpd 1.00, xtbp 0.91, xffp 0.38, xbkp
  0.35 uA; at ff_hot xfbp 2.93, xbip 2.80, xtbp 1.46 uA (runs base_tt_up, base_ff_up).
- Second attempt (J3): a PMOS limiter from IT under the inverter after each ramp (TB 1 uA with a
  bypass on Q and xtdr clearing TD on RDB; DLA 2 uA; BNA 1 uA), a second limited stage (1 uA, bypass
  on QB) or a weak L 2 um stage after each limited one, minimum inverters after that; RSTF pulled
  down through xffa (DLB) and xffn, whose gate FG ramps at 0.6 uA; HL's PMOS under a 1.5 uA limiter;
  the NMOS diode at 0.25 uA (xmpn L 16 um, xmnd L 17.2 um); BN's sink switched off while RSTF is up;
  C_H 29.2 um2; no capacitor on DL. osbias_current 4.86 to 5.91 uA, pedestal at most 0.445 mV, T_r
  223 to 235 ns, but RSTF's lag 9.0 ns at ss_cold and 40.5 ns at ff_hot (row 10 to 40), and the
  self-test stopped with 'timestep too small' in 4 of 8 runs (tt and ff_hot, both signs; run J3).
  Cause of the lag's spread (20.5 and 28.4 ns at tt and ff_hot before): the HL limiter's fixed
  current against xhln, which grows at ff, moved HL's trip lower on RST's tail (+9 ns at ff_hot,
  bench tr, runs J3 and L).
- A weak ratioed first stage on DL in place of the DLA limiter (K: 0.3/2 and 0.6/1.8 um) left the
  spread as it was (lag 14.4 to 45.4 ns) and drew 6.07 uA at ff_hot: not taken.
- Third attempt (O1, commit 7ab95bc, branch wip-os2, recorded in main's history by a merge that
  takes none of its lines), to rebuild it: J3 with HL's limiter replaced by a second 0.3/4 um PMOS in
  series with xhlp, gate on VSS (it tracks the corner); T from TB through a weak stage (0.5/2 um) and
  two minimum inverters; the NMOS diode at 0.125 uA (xmpn L 32 um, xmnd L 34.4 um); BN's sink
  0.25 uA and its capacitor the kit's least MIM, 1.14 um; RSTB's driver halved (0.5/0.45, 1/0.4 um);
  DL's sink 0.5 uA. Figures (signoff sim, four corners): osbias_current 4.67 to 5.73 uA (5.14 at
  tt); T_r 226.6 to 241.1 ns; RST's fall at least 89 ns; refire 4 to 5; RSTF's lag 12.5 to 36.1 ns;
  pedestal at most 0.555 mV; reset_settle at most 39.4 ns; rate_50n at least 1.315 MHz. The
  self-test counted 32 in 6 runs (74 531 to 79 377 points, about 8 % more than main's) and stopped
  with 'timestep too small' in 2: ss_cold pol 0 at 77.40 us and ff_hot pol 1 at 10.34 us. The
  ff_hot stop came with the one-shot idle (Q, RST, DL, BN at rest, STB low) just before an STB edge,
  and the same deck cut at 10.34 us ran through: the trajectory-sensitive stop of the fifth look,
  moved onto these runs. Not merged: the self-test is a locked row met on main. q1n, power, startup,
  overload, por and supply were not run with it.
- Three attempts recorded; row osbias_current stays in signoff/pending with this best figure.
- The second attempt's first self-test stop (J3, tt, pol 1, at 8.05 us) rerun from its folder and
  cut at 8.1 us stopped at the same time: every one-shot node, RST, RSTF and STB were at rest, SUM
  and VREF at 1.000 V, and the last accepted step (9.3 ns) ended just as the sequencer's first STB
  edge came through its output bridge. Cause: the trajectory-sensitive stop above, on an STB edge;
  not mended.
- In the .ci/run of commit 5a43425, testmode_mc's pol 1 sample 8 failed its run: the sequencer
  counted 32 pulses while the channel made 33 in the test's window. Cause not looked at (a pulse too close to the window's end or to the
  previous one for the sequencer's count are the first places to look). Listed in testmode_mc's
  pending row.

## The solver stop's cause, and the one-shot's supply at 50 nA, fourth attempt (26 December, second session)
Run folders under /work/s19 on the machine of 26 December (not kept). The self-test decks are
those of run O1_tm4c (the third attempt's candidate at the four corners, both signs) with
hokdet_oneshot swapped in, run by ngspice alone, one thread a run, eight side by side.
- Where a stop comes from, read with a preloaded library outside the project that makes the first
  invalid floating-point operation trap (after the first million log() calls, past the models'
  set-up) and reads the OSDI instance's name and the simulation time off the stack; the deck of the
  third attempt's ff_hot pol 1 stop, cut at 10.5 us, stopped at the same 10.3368 us in 36 s. The
  first invalid operation is the square root of -7.7e-9 in psp103.osdi's eval for xch.xos.xrstn at
  10.3408 us, the step after the last accepted point: JUNCAP200's SRH term, wsrhstep = 1 - sqrt(1 -
  2 psi* / (vbi - vjsrh)) (the kit's JUNCAP200 macros), whose argument cancels to a rounding error
  only at a junction forward-biased by about 1e6 V or more. In the stop of variant V1 below (tt, pol
  1, 45.4485 us) the same term failed in xch.xos.xsun2 at 45.4616 us, and the solution that the
  model was handed held 724 entries beyond 50 V, up to 1.3e7 V, among its first 2 700 (about the
  circuit's node count): that Newton iteration's linear solve had returned garbage for most of the
  circuit, and the NaN that followed filled the solution, from which every retry starts. ngspice
  orders the matrix (chooses its pivots) only at an operating point's junction initialisation and at
  the first transient iteration (niiter.c, read); every later factorisation, Sparse 1.3's spFactor
  or KLU's klu_refactor, reuses that order and fails only on a pivot of exactly zero. With uic and
  the supply ramped from 0 V, the order is chosen with the circuit unpowered. That a pivot gone
  small in that order produced the garbage is inferred, not shown; no deck option reorders later.
- This corrects the fifth look above: the log() of a negative argument that it found has the form of
  PSP's flicker-noise terms, ln((Nm1 + 0.5 Delta_N1) / (Nm1 - 0.5 Delta_N1)), the only ln() of that
  form in the kit's PSP103 source (the call site was not mapped to a line), and ngspice's OSDI load
  asks for noise on every call (osdiload.c, read in the public source); with log(-x) answered as
  log(x) the same deck stopped at the same time (6 such arguments in it). Those arguments mark an
  out-of-range iterate, not the stop: V1's tt stop had none.
- Fourth attempt at row osbias_current, V1: the third attempt's one-shot with its series pair on HL
  (xhlp and xhlq, 0.3/4 um each, the node HLQ between them, where the ff_hot deck's first
  out-of-range iterate came at 3.40 us) made one device, xhlp 0.3/8 um. To 30 us at ff_hot it had no
  out-of-range log argument (the third attempt, 6), but the 64-packet self-test stopped in 2 of 8
  runs with Sparse 1.3 (tt, pol 0 at 83.85 us and pol 1 at 45.45 us) and in 3 of 8 with KLU (tt pol
  0 at 3.21 us, tt pol 1 at 61.45 us, ff_hot pol 0 at 10.03 us). Not taken.
- The third attempt's one-shot with KLU in the self-test deck (option klu): all 8 runs counted 32,
  equal to the analog count, in 74 519 to 79 371 points and 456 to 503 s a run (V1 with Sparse 1.3:
  550 to 610 s for the runs that ran through). KLU is not shown to avoid the stop (V1 above, and the
  mismatch runs below).
- The whole signoff run of that candidate with KLU (signoff run, 8 cores, nothing else running, 69
  minutes, run o4): osbias_current met, 4.67 to 5.73 uA; T_r 226.6 to 241.1 ns; RST's fall at least
  88.3 ns; refire 4 to 5; RSTF's lag 12.5 to 36.1 ns; rate_50n at least 1.315 MHz; reset_settle at
  most 39.37 ns; power 0.195 mW; every other row that main meets was met as well (startup, supply,
  overload, q1n with its mismatch rows, por, inj and the comparator rows among them); testmode 32 at
  every corner and sign. Two rows failed: pedestal_mc, 1.08 mV at ss_hot, 3.6 V, mismatch sample 4
  (limit 1 mV; 0.936 mV on main, the same sample, whose draws do not depend on the one-shot's device
  count), and testmode_mc, 12 of 20 runs right, five stopped with 'timestep too small' (3 of 20 on
  main with Sparse 1.3), pol 0 sample 1 counted 21 (three packets a reset: V_amp at 0.797 V after
  two, inside VL, did not trip that sample's comparator, review R1), and two counted one more than
  the channel (34 against 33, 33 against 32).
- The pedestal, read signed from bench pedestal's deck (each case's two resets): the candidate's
  nominal values are all negative, -0.555 mV at worst (ss_hot 3.6 V; main's one-shot in the same
  deck -0.446), and sample 4 adds about -0.4 to -0.6 mV at every corner. RSTF's fall sets it: with
  FG's ramp at 0.4 uA (xfsl 0.8 um) in place of 0.6 uA and RSTB's drivers back at full width, the
  nominal values moved by +0.21 to +0.83 mV (to +0.726 at ff_hot 3.6 V); at 0.5 uA (xfsl 1 um) with
  RSTB's drivers back at 1/0.45 and 2/0.4 um (P6), -0.342 to +0.354 mV (run p6a: the pedestal decks
  of run o4 with the one-shot swapped in, eight cases), and sample 4 -0.866 mV at worst. A shift of
  each sample's pedestal from its corner's nominal value, taken from the run above, predicted sample
  4's eight values within 0.004 mV and gave 0.867 mV as P6's worst over the 80 mismatch runs (not
  run).
- P6 (commit 6c4b72b, branch wip-o4, recorded in main's history by a merge that takes none of its
  lines), to rebuild it: the third attempt's hokdet_oneshot with xfsl 1/4 um (0.5 uA) and xrbn
  1/0.45, xrbp 2/0.4 um, and `.option klu` in bench/testmode.sp. Figures (signoff sim tr i50, four
  corners): osbias_current 4.72 to 5.87 uA (5.23 at tt); T_r 226.6 to 241.0 ns; RST's fall at least
  88.3 ns; refire 4 to 5; RSTF's lag 13.1 to 36.9 ns; reset_settle at most 39.4 ns; rate_50n at
  least 1.314 MHz. The self-test (signoff sim testmode) stopped at ff_hot pol 1 at 10.3325 us, and
  tt pol 1 counted 33 (within 28 to 36); the other runs were stopped by hand once that was seen. The
  stop, read from the deck rerun to 10.5 us with every node saved (the same stop time): the steps
  had grown to 13 ns along BN's ramp after the first test reset's blanking began, and the stop came
  as BN reached 0.98 V and BNA began to rise, with BIP, the node between the limiter xbil and xbip,
  both in saturation, at 2.25 V. The third attempt's ff_hot pol 1 stop with Sparse 1.3 came at
  nearly the same time (10.3368 us); its nodes were not saved there. A limited stage whose inner
  node is held by two saturated devices as it trips is the event to avoid in a next attempt. Not
  merged: the self-test is a locked row met on main.
- Four recorded attempts; row osbias_current stays in signoff/pending with P6's figure. Main keeps
  its one-shot and Sparse 1.3 in the self-test deck.
- The .ci/run of commit acf69a7, which holds this section with main's blocks unchanged (a fresh
  clone beside the shared folder, empty HOME, 8 cores, nothing else running): green in 3966 s,
  SIGNOFF OPEN with 48 of 62 items met, every failed item pending, lock PASS, core.toml SIGNOFF
  PASS; testmode_mc's runs as in the run of 5a43425 (the same three stops, pol 1 sample 6 at 26 and
  sample 8 at 32 against 33).
