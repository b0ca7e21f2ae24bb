# hokdet_comp: the trip shift's window under mismatch

Status (23 December): the matched comparator whose figures stand below (resistor-loaded, about
250 um2 of input pair) met the window, but its 0.54 and 0.62 pF of input gate on AMP broke the
channel's rate at 50 nA and its pedestal (docs/failures.md), and it was withdrawn. The comparator in
spice/hokdet_comp.spice is the one before it, whose trip sigma is about 2.7 mV; row comp_shift_mc
holds it to the window below and stands in signoff/pending until a matched comparator with a small
input capacitance replaces it. A second matched design, large source followers in front of that
pair, met the window but missed both delay rows and the channel's pedestal, and was not taken
(docs/failures.md). A third, auto-zeroed during the reset (branch wip-comp3), held every sample in
the window at the four corners but its sigma at ff_hot is 0.95 mV; it was run on the channel at tt
only and is not merged (docs/failures.md). The window's derivation holds for any comparator.

The comparator trips delta inside its threshold (VH - delta for comp_up, VL + delta for comp_dn),
delta = 7 mV nominal, set by the input pair's finger ratio (10/9 in the comparator that stands). Row comp_shift holds the nominal
delta to 5.5-8.5 mV at each corner. Row comp_shift_mc holds each mismatch sample (10 at each of
four corners) to the window below: what the self-test and the charge band allow one comparator.

## The self-test (test mode, rows testmode and inj_step)

After a reset V_amp starts at VREF; the threshold sits 0.2 V - delta from it. One 10 fC packet
moves V_amp by 100.5 to 103.5 mV (row inj_step). The test counts one pulse per two packets, so two
packets must fire the comparator and one must never fire. Allowances against each (mV):

| term | two must fire | one must not fire |
|---|---|---|
| packet steps | 2 x 100.5 = 201.0 | 103.5 |
| OTA gain shortfall over the two steps | -0.4 | (helps: not counted) |
| overdrive to fire | 0.5 | 0.5 (kept as margin) |
| pedestal, start of V_amp (row pedestal) | 1.0 | 1.0 |
| OTA offset: 3 sigma of 0.45 mV (spice/hokdet_ota.spice, 30 seeds), no trim | 1.35 | 1.35 |
| systematic | 0.5 | 0.5 |

- Two packets fire: 201.0 - 0.4 >= 200 - delta + 0.5 + 1.0 + 1.35 + 0.5, so delta >= 2.75 mV.
- One packet never fires: 103.5 + 1.0 + 1.35 + 0.5 <= 200 - delta - 0.5, so delta <= 93.65 mV.

A packet reaches SUM in two parts (review R9): p1 as STB rises and p2 as it falls, p2 always in
the direction of V_amp rising (s2's opening). Bench inj with the injector that latches POL in
phase 1 (signoff sim inj, four corners, 25 December, run s17/z2/inj), in mV:

| corner | POL = 1: p1, p2 | POL = 0: p1, p2 |
|---|---|---|
| tt | +91.7, +10.4 | -112.7, +10.5 |
| ss_cold | +95.0, +7.0 | -109.1, +7.2 |
| ss_hot | +94.9, +7.1 | -109.2, +7.2 |
| ff_hot | +87.3, +15.0 | -117.4, +15.0 |

Two packets still move V_amp by 2 (p1 + p2) in all, so the count's bounds above stand. Which part
decides depends on where the last reset fell:
- POL = 0: the deciding packet's first part reaches 2 |p1| - 2 p2 (with the previous cycle's
  second part on C2) or 2 |p1| - p2 (without), at least 203.9 mV (ss_cold): it always decides
  on its first part, at least 10.9 mV past the nominal trip (200 - 7 mV).
- POL = 1: with the previous cycle's second part on C2 the first part reaches 2 (p1 + p2), at
  least 204.1 mV; without it, 2 p1 + p2, which is 193.9 mV at tt, 197.1 at ss_cold and 189.6 at
  ff_hot, within a few mV of the nominal trip of 193 mV, so the first part alone may not decide.
  There the reset comes as STB falls (the second part decides), the next cycle starts with no
  second part on C2, and the channel stays in that mode: the count is the same, one pulse a pair. Bench testmode prints pass_mv (the least
  distance past the threshold after a deciding packet's first part, negative where the second part
  decides) and n_late (the deciding packets whose reset came after STB fell).

## Supply current (rows comp_current and comp_current_int, at most 12 uA)

The comparator spends nearly all its time with V_amp between VL and VH, its input pair fully
steered. There the whole 4 uA tail flows in one stage-1 diode load, and stage 2's diode branch
would mirror it twice over. PMOS limits of four IB-diode units under xm6a and xm6b cap that
branch at 4 uA, below stage 2's 5 uA at balance. Bench comp reads the current at V_amp = VREF in
both comparators' cases (i_int_ua) and near the trip (i_ua). The figures below come from
`signoff sim signoff/hokdet.toml comp --corner tt,ss_cold,ss_hot,ff_hot -j 3` on 25 December
(run v2-mc4 of branch wip-comp, merged as it stands).

| corner | i_int_ua | i_ua | comp_shift | td_fast | td_slow |
|---|---|---|---|---|---|
| tt | 9.04 uA | 9.48 uA | 7.35 mV | 21.6 ns | 56.0 ns |
| ss_cold | 9.02 uA | 9.15 uA | 7.15 mV | 21.5 ns | 56.1 ns |
| ss_hot | 9.02 uA | 9.90 uA | 8.45 mV | 22.1 ns | 60.5 ns |
| ff_hot | 9.06 uA | 9.94 uA | 7.85 mV | 24.1 ns | 70.9 ns |

comp_shift at ss_hot keeps only 0.05 mV to its 8.5 mV limit. In the same run the trip shift under
mismatch spans -1.05 to 9.35 mV, with 14 of 40 samples outside the window below.

## The charge band (rows q_per_pulse, 17 to 23 fC)

The charge per pulse is about C2 x (0.2 V - delta): it moves 0.5 % per mV of delta. The least
charge of the corners is ff_hot's 17.72 fC at its nominal delta 7.45 mV (full run of 22 December,
the comparator before the matching fix): 4.1 % above 17 fC, so delta may grow 8.1 mV, to 15.5 mV.
The most is ss_cold's 21.73 fC at 7.05 mV: 5.8 % below 23 fC, so delta may fall 11.7 mV, to
-4.6 mV, which the self-test's bound already excludes.

## Window

delta of each sample at least 3 mV (2.75 rounded up) and at most 15 mV (15.5 rounded down, for the
rest of the channel's mismatch in the same band): row comp_shift_mc, min 3, max 15.

## Figures of the withdrawn matched comparator (bench comp, signoff sim, 23 December 2026, on the schematic)

`signoff sim signoff/hokdet.toml comp --corner tt,ss_cold,ss_hot,ff_hot --samples 10 --out /work/runs/comp-mc2 -j 2`:

| corner | shift nominal | shift over 10 samples | sigma | td_fast | td_slow | gain | current |
|---|---|---|---|---|---|---|---|
| tt | 6.55 mV | 5.25 to 7.35 mV | 0.63 mV | 33.3 ns | 76.9 ns | 83.5 dB | 10.8 uA |
| ss_cold | 6.35 mV | 5.05 to 7.05 mV | 0.59 mV | 32.9 ns | 78.1 ns | 83.3 dB | 10.6 uA |
| ss_hot | 7.65 mV | 6.15 to 8.55 mV | 0.67 mV | 37.4 ns | 90.0 ns | 82.9 dB | 11.0 uA |
| ff_hot | 7.05 mV | 5.45 to 7.85 mV | 0.71 mV | 35.4 ns | 89.5 ns | 83.3 dB | 11.1 uA |

The gain column is bounded by the bench's 0.1 mV sweep step (83 to 84 dB whenever the comparator's
gain is higher). Under mismatch the supply current reaches 11.8 uA and the slow-ramp delay 94.6 ns
(ss_hot) in single samples; the rows hold them at the nominal corners.

## The channel with this comparator (signoff sim, 23 December 2026, on the schematic)

- q1n, `--corner ss_cold,ff_hot --samples 10 --out /work/runs/comp-q1n-mc`: q_per_pulse 21.87 fC
  (ss_cold) and 18.01 fC (ff_hot); under mismatch 21.73 to 22.51 fC (ss_cold) and 17.87 to
  18.09 fC (ff_hot): row q_per_pulse_mc_corners met.
- q1n, `--corner tt --out /work/runs/comp-q1n-tt` (with the locked row's 10 samples): 19.89 fC,
  function_typ 0.53 %, under mismatch 19.73 to 19.99 fC.
- stb, four corners, `--out /work/runs/comp-stb2`: pm_reset 64.2 to 69.6 deg, pm_integrate 76.4
  to 85.7 deg, with the pair's larger gate capacitance on AMP.
