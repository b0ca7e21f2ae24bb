* hokdet_injector
.subckt hokdet_injector VDD VSS VREF SUM STB POL

* injection capacitor
xcinj top bot cap_cmim w=2.575u l=2.575u mm_ok=1     $ 10.36 fF: C_inj x 1 V on the extracted C2 (101.13 fF) is a 102 mV step; square, least edge share; mismatch drawn
xctop top VSS cparasitic c=1f                        $ estimate: wire on top, at VREF at each count, so it adds no charge
xcbot bot VSS cparasitic c=1f                        $ estimate: wire on the bottom plate, driven

* switches
xs1 top s1g VREF VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ phase 1 (STB low): V_GS 2.3 V, about 10 kOhm; L above minimum for less subthreshold leakage
xs2 SUM s2g top VSS sg13_hv_nmos w=0.3u l=0.5u ng=1   $ phase 2: the same device as xs1; the least drain the kit draws on SUM (leakage 0.15 fA at tt, bench leak)
* Expect a packet on SUM in two parts. As STB rises: C_inj x 1 V less s2's channel charge (V_amp
* +91.7 or -112.7 mV at tt). As STB falls, s2 opens and returns that channel charge to SUM: +10.4 or
* +10.5 mV (about 1.05 fC), the same sign for both polarities. Over a packet s2's charge cancels
* but for the share it leaves on top as it opens, which s1's share left on top as it opens matches
* to 0.01 mV on V_amp (102.18 and 102.17 mV by sign at tt; bench inj, run s17/z2/inj).

* bottom-plate driver on VREF
* Supply it from VREF: its levels are exactly VREF and VSS, and with a 0/VDD gate it has no crowbar.
xbp bot bsel VREF VREF sg13_hv_pmos w=3u l=0.5u ng=1  $ V_GS -1 V: wide, so that its edge is close to the NMOS's
xbn bot bsel VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ V_GS = VDD: strong

* input inverter and delay
xi1n stbb STB VSS VSS sg13_hv_nmos w=0.6u l=0.5u     $ drives the delay stage and s2's gate logic (about 35 fF) in about 1 ns
xi1p stbb STB VDD VDD sg13_hv_pmos w=1.2u l=0.5u     $ twice the NMOS width for equal edges
xd1n d stbb VSS VSS sg13_hv_nmos w=0.3u l=8u         $ starved: with xcd, d = STB delayed, VDD/2 17 ns after STB rises, 10 ns after it falls (tt)
xd1p d stbb VDD VDD sg13_hv_pmos w=0.6u l=8u         $ same length as xd1n
xcd d VSS cap_cmim w=5.2u l=5.2u                     $ 41 fF, sets the gap between the phases (one node, not a chain)
xd2n e d VSS VSS sg13_hv_nmos w=0.3u l=0.5u          $ squares d: e = delayed STB inverted
xd2p e d VDD VDD sg13_hv_pmos w=0.6u l=0.5u          $ twice the NMOS width for equal edges
xd3n f e VSS VSS sg13_hv_nmos w=0.3u l=0.5u          $ f = delayed STB; minimum logic, one select input
xd3p f e VDD VDD sg13_hv_pmos w=0.6u l=0.5u          $ twice the NMOS width for equal edges

* phase 1 gate: s1g = NOR(STB, d)
* Let each switch gate fall through a long NMOS (about 3 ns): the channel charge then leaves mostly
* through the low-impedance side and what reaches top depends little on the drivers' mismatch.
xg1a s1g STB VSS VSS sg13_hv_nmos w=0.3u l=8u        $ opens s1 as STB rises: s1g at 1.8 V 1.2 ns after STB (tt)
xg1b s1g d VSS VSS sg13_hv_nmos w=0.3u l=0.5u        $ short: s1 closes only as d falls past about 1.3 V, 8 ns after s2 opened (tt)
xg1c g1x STB VDD VDD sg13_hv_pmos w=1.2u l=0.5u      $ series pair twice as wide
xg1d s1g d g1x VDD sg13_hv_pmos w=1.2u l=0.5u        $ as xg1c
* phase 2 gate: s2g = NOR(stbb, e)
xg2a s2g stbb VSS VSS sg13_hv_nmos w=0.3u l=8u       $ opens s2 as STB falls: the same device and edge as xg1a
xg2b s2g e VSS VSS sg13_hv_nmos w=0.3u l=0.5u        $ holds s2 open while e is high
xg2c g2x stbb VDD VDD sg13_hv_pmos w=1.2u l=0.5u     $ closes s2 as e falls, 15 ns after s1 opened and 0.3 ns before the bottom plate steps (tt)
xg2d s2g e g2x VDD sg13_hv_pmos w=1.2u l=0.5u        $ as xg2c
xg2l VSS s2g VSS VSS sg13_hv_nmos w=0.3u l=0.5u      $ dummy gate: s2g carries the load that xlp puts on s1g

* sign latch, open in phase 1
* Take POL only while s1 is closed: a change of POL while STB is high moves no charge onto SUM
* (0.036 to 0.076 mV on V_amp at the four corners, 0.079 mV at most over 10 samples at each,
* against a packet's 102 mV; bench inj, run s17/z2/inj and the .ci/run of commit 14f73c9).
xlp pq s1g POL VSS sg13_hv_nmos w=0.3u l=0.5u        $ write: V_GS up to 3.3 V against the 0.3/4 um feedback
xl1n pqb pq VSS VSS sg13_hv_nmos w=0.3u l=0.5u       $ inverter: pqb for the select
xl1p pqb pq VDD VDD sg13_hv_pmos w=0.6u l=0.5u       $ twice the NMOS width
xl2n pq pqb VSS VSS sg13_hv_nmos w=0.3u l=4u         $ weak feedback: holds pq while s1g is low; xlp overwrites it
xl2p pq pqb VDD VDD sg13_hv_pmos w=0.3u l=4u         $ restores pq to VDD after an NMOS write (VDD - V_T)

* sign select: bsel = f (POL 1) or e (POL 0)
xm1n bsel pq f VSS sg13_hv_nmos w=0.3u l=0.5u        $ transmission gates, static controls: bsel is the only node that switches
xm1p bsel pqb f VDD sg13_hv_pmos w=0.6u l=0.5u       $ twice the NMOS width: the gate passes both levels
xm2n bsel pqb e VSS sg13_hv_nmos w=0.3u l=0.5u        $ as xm1n
xm2p bsel pq e VDD sg13_hv_pmos w=0.6u l=0.5u        $ as xm1p
.ends hokdet_injector
