* hokdet_comp: continuous-time comparator, sg13_hv devices, 3.3 V.
* OUT (0/VDD) goes high when INP > INN - delta, delta = 7 mV: a designed inward trip shift made by
* the input pair's finger ratio (M2, the INN side, has 10 fingers against M1's 9), not by a source.
* Stage 1: PMOS pair on NMOS diode loads with a cross-coupled NMOS pair (positive feedback of
* about 0.6 of the diode's gm, never a latch under mismatch): moderate gain at a low-impedance node,
* so the ramp lag (sum of the stages' time constants) stays small.
* Stage 2: both diode voltages mirrored into NMOS devices, one of them folded back through a PMOS
* mirror: differential to single-ended with gain at O2. Then three inverters to clean logic.
* Supply current: IB diode 1, tail 4, stage 2 2 x 2.5 at balance, inverters leakage only. Fully
* steered (the channel integrating, V_amp 0.2 V from the threshold) the tail flows in one diode
* load, which xm5a mirrors twice over: xla caps that branch at 4 uA, so the comparator draws about
* 9 uA there (bench comp, i_int_ua). G6 then sits near 0.8 V, and pulling it back adds a few ns
* to a trip from the integrating state.
* IB: hokdet_bias sinks 1 uA from IB; a PMOS diode to VDD holds it (docs/interfaces.md).
* Matching (review R1, not mended): the trip's random sigma is about 2.7 mV (10 samples at tt),
* against 0.8 mV; the stage-1 diode loads, the cross-coupled pair and stage 2 dominate it, not the
* input pair. A matched version (resistor loads, about 250 um2 of input pair) met 0.8 mV but put
* 0.54 and 0.62 pF on AMP and broke the channel's rate and pedestal (design failures), so this one
* stands until a matched comparator with a small input capacitance is drawn up.
.subckt hokdet_comp VDD VSS INP INN OUT IB
* ---- wire loads on the inputs ----
xcwp INP VSS cparasitic c=5f    $ * estimate: AMP or VH route to the input pair, 5 fF
xcwn INN VSS cparasitic c=5f    $ * estimate: the other input's route, 5 fF
* ---- bias ----
xmb0 IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1      $ IB diode, 1 uA: 0.5 uA/um at L 2 um, gm/ID 6 (tables: gmid_sg13_hv_pmos, L 2 um), long L for mirror match
xmt TAIL IB VDD VDD sg13_hv_pmos w=8u l=2u ng=4     $ tail 4 uA: four fingers of the IB diode's unit
* ---- stage 1: PMOS pair, bulk on its common source (own n-well, no body effect) ----
xm1 D1 INP TAIL TAIL sg13_hv_pmos w=20.25u l=2u ng=9 $ INP side, 9 fingers of 2.25 um, 40.5 um2: the pair alone about 0.7 mV of sigma(Vos); 2 uA at 0.1 uA/um, gm/ID 13 (tables: gmid_sg13_hv_pmos, L 2 um)
xm2 D2 INN TAIL TAIL sg13_hv_pmos w=22.5u l=2u ng=10  $ INN side, 10 fingers of the same 2.25 um: ratio 10/9 sets delta ~ ln(1.11)/(gm/ID), 7 mV toward the inside (simulated: 9/8 gave 8.2 mV)
xm3a D1 D1 VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1    $ diode load, about 1.25 uA of the side's 2 uA: gm/ID 8 (tables: gmid_sg13_hv_nmos, L 1 um)
xm3b D2 D2 VSS VSS sg13_hv_nmos w=2.5u l=1u ng=1    $ diode load, matched to xm3a
xm4a D1 D2 VSS VSS sg13_hv_nmos w=1.5u l=1u ng=1    $ cross-coupled, 0.6 of the diode: stage-1 gain x2.5, far from a latch (beta < 1 with 3 sigma of mismatch)
xm4b D2 D1 VSS VSS sg13_hv_nmos w=1.5u l=1u ng=1    $ cross-coupled, matched to xm4a
* ---- stage 2 ----
xm5a S5A D1 VSS VSS sg13_hv_nmos w=5u l=1u ng=2     $ mirrors xm3a x2: 2.5 uA
xm5b S5B D2 VSS VSS sg13_hv_nmos w=5u l=1u ng=2     $ mirrors xm3b x2: 2.5 uA, output side
xm7a G6 G6 S5A VSS sg13_hv_nmos w=2u l=0.5u ng=1    $ cascode, gate on G6 (VDD - 0.85 V): holds xm5a's drain at about 1.5 V like xm5b's
xm7b O2 G6 S5B VSS sg13_hv_nmos w=2u l=0.5u ng=1    $ cascode: removes xm5b's Miller capacitance from D2 (it set a 56 ns pole), 1.25 uA/um
xm6a G6 G6 SA VDD sg13_hv_pmos w=1.6u l=0.4u ng=2  $ PMOS diode, 2.56 uA at 1.6 uA/um at the trip (tt); L 0.4 um, not 0.5: with xla's drop under its source, 0.5 um put comp_shift at 8.65 mV at ss_hot (docs/failures.md)
xm6b O2 G6 SB VDD sg13_hv_pmos w=1.6u l=0.4u ng=2  $ mirror to O2; short L on purpose: its ro, raised by xlb's drop, sets O2's gain (a2 64.6 dB at tt) and its lag (td_slow 56 ns at tt)
* current limit: stage 2 draws no more than at balance when the pair is fully steered
xla SA IB VDD VDD sg13_hv_pmos w=8u l=2u ng=4      $ caps xm6a's branch at 4 uA, four units of the IB diode: at the trip 2.56 uA in triode (V_SD 78 mV, V_DSsat 0.20 V, tt); steered 4.0 uA in saturation, xm5a in triode, G6 at 0.78 V: i_int_ua 9.04 uA at tt (bench comp)
xcg6 G6 VSS cparasitic c=2f   $ * estimate: the G6 route to the gates of xm6a, xm6b, xm7a and xm7b; without it the self-test at tt, pol 1, stopped the solver (design failures)
xlb SB IB VDD VDD sg13_hv_pmos w=8u l=2u ng=4      $ matched twin under xm6b: the same drop at balance keeps the mirror's ratio (2.65 against 2.56 uA at the trip, tt, 2.68 against 2.58 without the pair); 16 um2, sigma(V_T) about 1.1 mV, a small part of the trip's spread
* ---- inverters: O2 is low when INP is above the trip, OUT high ----
xi1n O3 O2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 $ first inverter, minimum size: its gate is most of O2's load, and O2's lag sets the slow-ramp delay (1 um x 0.5 um gave 86 ns, this 55 ns)
xi1p O3 O2 VDD VDD sg13_hv_pmos w=0.9u l=0.4u ng=1  $ PMOS 3x: trip near VDD/2
xi2n O4 O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   $ minimum L: sharp edges
xi2p O4 O3 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
xi3n OUT O4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ output driver: one-shot input gate and route, a few ns
xi3p OUT O4 VDD VDD sg13_hv_pmos w=5u l=0.4u ng=1
.ends hokdet_comp
