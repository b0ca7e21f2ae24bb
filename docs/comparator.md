# hokdet_comp: the matched comparator

hokdet_comp (spice/hokdet_comp.spice) is the channel's continuous-time comparator. You use two of
them: comp_up with INP on AMP and INN on VH, and comp_dn with INP on VL and INN on AMP. OUT goes high
when INP passes INN less delta, where delta is a designed inward trip shift of about 7 mV toward
VREF. It draws about 11 uA from VDD on the 1 uA that hokdet_bias sinks from IB.

## How it works

The input pair is a PMOS pair in its own n-well, 9 fingers on INP and 10 on INN of one 4.8/2 um
unit (86 and 96 um2). At the trip both sides carry the same current, so the 10-finger side needs
less gate drive, and the ratio 10/9 sets delta = ln(10/9)/(gm/ID), 7.15 mV at tt. Two PMOS
cascodes with their gates on VSS hold the pair's drains still, and two rppd resistors of 217 kOhm
are the loads. A resistor has no threshold, so the loads add little offset, and stage 1 gains
about 9.5. Stage 2 is a PMOS pair on a 4 um-long NMOS mirror. Its output O2 drives a first logic
stage whose load is a 1 uA current source, so that stage trips near 0.5 V whatever VDD is. One
inverter then drives OUT.

The trip's random offset comes mostly from the input pair (about 0.67 mV of sigma from its area).
The later stages add about 0.3 mV, divided by stage 1's gain. The input pair is as large as the
channel allows, since its gate loads AMP.

## Load on AMP

An .ac at tt, 3.3 V and 1 MHz (development deck, each comparator alone, AMP swept from 0.8 to
1.2 V) gives the input capacitance on AMP below, beside the comparator that stood before.

| AMP | comp_up | comp_dn | both | both, comparator before |
|---|---|---|---|---|
| 0.8 V | 19 fF | 145 fF | 164 fF | 85 fF |
| 1.0 V (VREF) | 34 fF | 183 fF | 217 fF | 107 fF |
| 1.2 V | 143 fF | 170 fF | 312 fF | 162 fF |

Each comparator adds at most 96 fF. comp_dn carries the most, because its AMP device sits
below threshold with its well held by VL's device, so its gate sees the depletion capacitance.
comp_up's AMP device carries the tail current, and its source and well follow AMP.

Keep the fully steered drain below the pair's tail. With the input 0.4 V from the threshold, all
6 uA flow in one load, and a larger resistor or a smaller cascode puts the pair into triode. Its
gate capacitance then rises to about 300 fF.

## Figures (bench comp, on the schematic)

Run `signoff sim signoff/hokdet.toml comp --corner tt,ss_cold,ss_hot,ff_hot --samples 10 -j 2 --out
/work/runs/comp/comp-mc1` (24 December 2026):

| corner | shift | shift over 10 samples | sigma | td_fast | td_slow | gain | current |
|---|---|---|---|---|---|---|---|
| tt | 7.15 mV | 5.65 to 8.85 mV | 0.770 mV | 28.1 ns | 77.5 ns | 84.3 dB | 11.06 uA |
| ss_cold | 6.75 mV | 5.25 to 8.45 mV | 0.775 mV | 28.0 ns | 77.3 ns | 83.5 dB | 11.03 uA |
| ss_hot | 8.05 mV | 6.65 to 9.85 mV | 0.769 mV | 30.6 ns | 80.2 ns | 83.5 dB | 11.03 uA |
| ff_hot | 7.85 mV | 6.35 to 9.55 mV | 0.771 mV | 28.7 ns | 75.1 ns | 85.0 dB | 11.09 uA |

The bench's DC sweep steps 0.1 mV, so each shift reads to about 0.1 mV. Sigma is taken over the
10 fixed samples of each corner.

## The channel with this comparator (extracted core, 24 December 2026)

The reset gate's PMOS dummy was refitted to this comparator's load on AMP (0.345 um, from 0.3 um;
spice/hokdet_rstsw.spice). You find the channel's figures below, each with the run that made it.

| bench | corner | figures | run |
|---|---|---|---|
| pedestal | four corners, 3.0 and 3.6 V | 0.02 to 0.52 mV (tt +0.31 and -0.30 mV) | /work/runs/comp/ped-c2 |
| pedestal | tt, 10 samples, 3.0 and 3.6 V | at most 0.647 mV | /work/runs/comp/ped-mc-tt |
| pedestal | ss_hot, 10 samples, 3.0 and 3.6 V | at most 0.761 mV (3.6 V) | /work/runs/comp/ped-mc-c3 |
| pedestal | ss_cold, 10 samples, 3.0 and 3.6 V | at most 0.682 mV (3.6 V) | /work/runs/comp/ped-mc-c3 |
| pedestal | ff_hot, 10 samples, 3.0 and 3.6 V | at most 0.647 mV (3.0 V) | /work/runs/comp/ped-mc-c3 |
| q1n | tt | 19.88 fC, function_typ 0.60 % | /work/runs/comp/ch-tt |
| i50 | tt | rate_50n 1.325 MHz, reset_settle 47.9 ns | /work/runs/comp/ch-tt |
| q1n | ff_hot | 17.95 fC | /work/runs/comp/ch-ff |
| i50 | ff_hot | rate_50n 1.352 MHz, reset_settle 54.0 ns | /work/runs/comp/ch-ff |

Each run is `signoff sim signoff/hokdet.toml BENCH --corner CORNER --samples N -j 2 --out RUN`.
Not run with this comparator: q1n under mismatch,
the channel at ss_cold and ss_hot, stb, noise, leak, overload, startup and the self-test.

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

## The charge band (rows q_per_pulse, 17 to 23 fC)

The charge per pulse is about C2 x (0.2 V - delta): it moves 0.5 % per mV of delta. The least
charge of the corners is ff_hot's 17.72 fC at its nominal delta 7.45 mV (full run of 22 December,
the comparator before the matching fix): 4.1 % above 17 fC, so delta may grow 8.1 mV, to 15.5 mV.
The most is ss_cold's 21.73 fC at 7.05 mV: 5.8 % below 23 fC, so delta may fall 11.7 mV, to
-4.6 mV, which the self-test's bound already excludes.

## Window

delta of each sample at least 3 mV (2.75 rounded up) and at most 15 mV (15.5 rounded down, for the
rest of the channel's mismatch in the same band): row comp_shift_mc, min 3, max 15.
