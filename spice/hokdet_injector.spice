* hokdet_injector
.subckt hokdet_injector VDD VSS VREF SUM STB POL

* injection capacitor
xcinj top bot cap_cmim w=2.575u l=2.575u mm_ok=1     $ 10.36 fF: C_inj x 1 V on the extracted C2 (101.13 fF) is a 102 mV step; square, least edge share; mismatch drawn
xctop top VSS cparasitic c=1f                        $ estimate: wire on top, at VREF at each count, so it adds no charge
xcbot bot VSS cparasitic c=1f                        $ estimate: wire on the bottom plate, driven

* switches
xs1 top s1g VREF VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ phase 1 (STB low): V_GS 2.3 V, about 10 kOhm; L above minimum for less subthreshold leakage
xs2 SUM s2g top VSS sg13_hv_nmos w=0.3u l=0.5u ng=1   $ phase 2: the same device as xs1; the least drain the kit draws on SUM (leakage 0.15 fA at tt, bench leak)

* bottom-plate driver on VREF
* Supply it from VREF: its levels are exactly VREF and VSS, and with a 0/VDD gate it has no crowbar.
xbp bot bsel VREF VREF sg13_hv_pmos w=1u l=0.5u ng=1  $ V_GS -1 V: a few uA, settles 11 fF long before a switch opens (0.8 us)
xbn bot bsel VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1  $ V_GS = VDD: strong

* input inverter and delay
xi1n stbb STB VSS VSS sg13_hv_nmos w=0.3u l=0.5u     $ near minimum: a few fF of load, edges under 1 ns
xi1p stbb STB VDD VDD sg13_hv_pmos w=0.6u l=0.5u     $ twice the NMOS width for equal edges
xd1n d STB VSS VSS sg13_hv_nmos w=0.3u l=8u          $ starved: with xcd, d crosses VDD/2 10 ns after STB rises, 17 ns after it falls (tt)
xd1p d STB VDD VDD sg13_hv_pmos w=0.6u l=8u          $ same length as xd1n
xcd d VSS cap_cmim w=5u l=5u                         $ 38 fF, sets the gap between the phases (one node, not a chain)
xd2n e d VSS VSS sg13_hv_nmos w=0.3u l=0.5u          $ squares d: e = delayed STB
xd2p e d VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xd3n f e VSS VSS sg13_hv_nmos w=0.3u l=0.5u          $ f = delayed STB inverted, for POL = 0
xd3p f e VDD VDD sg13_hv_pmos w=0.6u l=0.5u

* phase 1 gate: s1g = NOR(STB, e)
* Let each switch gate fall through a long NMOS (about 3 ns): the channel charge then leaves mostly
* through the low-impedance side and what reaches top depends little on the drivers' mismatch.
xg1a s1g STB VSS VSS sg13_hv_nmos w=0.3u l=8u        $ opens s1 as STB rises, 1.4 ns to 1.8 V (tt)
xg1b s1g e VSS VSS sg13_hv_nmos w=0.3u l=8u          $ holds s1 open while e is high
xg1c g1x STB VDD VDD sg13_hv_pmos w=1.2u l=0.5u      $ series pair twice as wide: closes s1 within about 1 ns of e falling
xg1d s1g e g1x VDD sg13_hv_pmos w=1.2u l=0.5u
* phase 2 gate: s2g = NOR(stbb, d)
xg2a s2g stbb VSS VSS sg13_hv_nmos w=0.3u l=8u       $ opens s2 as STB falls: the same device and edge as xg1a
xg2b s2g d VSS VSS sg13_hv_nmos w=0.3u l=8u          $ holds s2 open while d is high
xg2c g2x stbb VDD VDD sg13_hv_pmos w=1.2u l=0.5u     $ closes s2 as d falls past about 2.3 V: 8 ns after STB rises, 7 ns after s1 opened (tt)
xg2d s2g d g2x VDD sg13_hv_pmos w=1.2u l=0.5u
xg2l VSS s2g VSS VSS sg13_hv_nmos w=0.3u l=0.5u      $ dummy gate: s2g carries the load that xlp puts on s1g

* sign latch, open in phase 1
* Take POL only while s1 is closed: a change of POL while STB is high moves no charge onto SUM.
xlp pq s1g POL VSS sg13_hv_nmos w=0.3u l=0.5u        $ write: V_GS up to 3.3 V against the 0.3/4 um feedback
xl1n pqb pq VSS VSS sg13_hv_nmos w=0.3u l=0.5u       $ inverter: pqb for the select
xl1p pqb pq VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xl2n pq pqb VSS VSS sg13_hv_nmos w=0.3u l=4u         $ weak feedback: holds pq while s1g is low; xlp overwrites it
xl2p pq pqb VDD VDD sg13_hv_pmos w=0.3u l=4u         $ restores pq to VDD after an NMOS write (VDD - V_T)

* sign select: bsel = e (POL 1) or f (POL 0)
xm1n bsel pq e VSS sg13_hv_nmos w=0.3u l=0.5u        $ transmission gates, static controls: bsel is the only node that switches
xm1p bsel pqb e VDD sg13_hv_pmos w=0.6u l=0.5u
xm2n bsel pqb f VSS sg13_hv_nmos w=0.3u l=0.5u
xm2p bsel pq f VDD sg13_hv_pmos w=0.6u l=0.5u
.ends hokdet_injector
