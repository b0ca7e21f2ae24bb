* hokdet_injector: self-test charge injector, one packet of about 10.3 fC into SUM per rising edge of STB.
* Ports: VDD VSS VREF SUM STB POL (STB, POL are 0/VDD logic from hokdet_lsup).
*
* C_inj (node top = PLUS, the top plate; node bot = MINUS) is switched in two non-overlapping phases:
*   phase 1 (STB low, idle): s1 ties top to VREF; s2 is open and sees VREF on both sides, so it has
*            no bias across it (no subthreshold leakage into SUM, only its junction's);
*   phase 2 (STB high): s1 open, then s2 ties top to SUM (the OTA's virtual ground at VREF), and the
*            bottom plate steps by VREF - VSS = 1 V. At the end s2 opens, s1 closes, and the bottom
*            plate steps back.
* POL = 1: bottom plate idles at VREF and steps to VSS: C_inj x 1 V is drawn out of SUM, V_amp rises.
* POL = 0: bottom plate idles at VSS and steps to VREF: the same charge is put into SUM, V_amp falls.
* Charge per packet = C_inj (VREF - VSS) + C_top (d2 - d1), where d1, d2 are top's offsets left by s1
* opening and by s2 opening. s1 and s2 are the same device, driven by the same gate drivers with
* equal loads, and each opens against a low impedance (VREF's 10 nF, SUM's 1 pF detector), so
* d1 = d2 to first order over a whole packet; what is left is the same for both signs.
* The packet reaches SUM in two parts (review R9): most as STB rises, and 7 to 15 mV of V_amp as it
* falls (s2's opening, the same direction for both signs): +91.3 then +10.6 mV (POL = 1) and -112.9
* then +10.8 mV (POL = 0) at tt; +86.8 then +15.3 mV and -117.7 then +15.4 mV at ff_hot (bench inj,
* rise_*_mv and fall_*_mv, four corners, 24 December). The comparator's window takes the parts
* (the comparator's design note, section "The self-test").
* Each switch gate falls through a starved driver (about 1.5 V/ns), slow beside the switch's own
* R_on C time, so most of the channel charge leaves through the low-impedance side and what
* reaches top (d1, d2: about 30 mV) depends little on the two drivers' and switches' mismatch.
* The bottom plate is driven by an inverter supplied from VREF (PMOS source and n-well at VREF):
* its levels are exactly VREF and VSS, and with a 0/VDD gate the PMOS conducts only below
* VREF - |V_TP| (about 0.3 V) and the NMOS only above V_TN (0.6 V), so it has no crowbar.
* Only the SUM side of s2 touches SUM: one minimum-width drain (leakage budget of SUM).

.subckt hokdet_injector VDD VSS VREF SUM STB POL

* ---- C_inj: 10.36 fF drawn = 1.5 fF/um2 x 2.575^2 um2 + 40 aF/um x 10.3 um of edge, fitted on the
* extracted core: C2 = 99.96 fF of cap_cmim + 1.17 fF of SUM-to-FB wiring (Magic, Cw FB SUM) =
* 101.13 fF; V_amp moves 9.865 mV per fC there (101.4 fF effective with SUM's strays and the OTA's
* finite gain). C_inj x (VREF - VSS) plus the switches' residue is 10.33 / 10.35 fC by sign, a step of
* 101.93 / 102.09 mV at tt (bench inj on the extracted core, run inj2-tt, 23 December), the centre
* of 100.5-103.5 mV (second plan review) for the corner and mismatch spread.
* Square, for the least edge share (edge 4% of C_inj, so C_inj/C2 moves +0.3%/-0.2% at the
* bcs/wcs cap corners, where only the area term scales). mm_ok=1: its mismatch is drawn
* (kit: 1%/sqrt(area in um2), 0.39% here; C2's is 0.12%).
xcinj top bot cap_cmim w=2.575u l=2.575u mm_ok=1
* estimate: 1 fF of wire on top (it sits at VREF whenever a packet is counted, so it adds no charge)
xctop top VSS cparasitic c=1f
* estimate: 1 fF of wire on the bottom plate (driven; adds no charge)
xcbot bot VSS cparasitic c=1f

* ---- switches: NMOS, gate 0/VDD on nodes at VREF (1 V): V_GS = 2.3 V, V_ov about 1.3 V with body
* effect; W 0.3 um, L 0.5 um: R_on about 10 kOhm, so top settles in ps against C_inj; channel charge
* about W L C_ox V_ov = 1 fC, cancelled between s1 and s2 over a packet as above. L 0.5 um (not the 0.45 um
* minimum) for less subthreshold leakage (tables: gmid_sg13_hv_nmos, L 0.5 um, 27 C, V_GS 0:
* 1.4e-14 A/um at 1.5 V V_DS; s2 sees only the OTA's offset, about 1 mV, so under 1 fA).
* s2: drain on SUM, the least diffusion the kit draws (W 0.3 um x z1 0.34 um).
xs1 top p1g VREF VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
xs2 SUM p2g top VSS sg13_hv_nmos w=0.3u l=0.5u ng=1

* ---- bottom-plate driver, supplied from VREF: bot = VREF when bsel is low, VSS when high.
* PMOS source and n-well at VREF: V_GS -1.0 V against V_TP -0.73 V at ss 0 C, so it conducts
* (a few uA at W 1 um) and settles 11 fF in a few ns; it only needs to settle within phase 2 (about
* 800 ns). NMOS 0.3 um: V_GS = VDD, strong.
xbp bot bsel VREF VREF sg13_hv_pmos w=1u l=0.5u ng=1
xbn bot bsel VSS VSS sg13_hv_nmos w=0.3u l=0.5u ng=1

* ---- logic, all on VDD, with no feedback loop (a single operating point, found by Newton; a
* cross-coupled NOR generator was tried first and its operating point did not converge).
* Near-minimum devices: every load is a few fF and a phase lasts hundreds of ns. Inverters: NMOS 0.3/0.5 um, PMOS 0.6/0.5 um (tables: gmid_sg13_hv_nmos and
* _pmos, L 0.5 um, 27 C, V_GS 2 V: 194 vs 56 uA/um, so the PMOS at twice the width gives edges
* within a factor of 2). NOR2: series PMOS 1.2/0.5 um.
* input buffers: STB -> stbb -> stbi; POL -> polb
xi1n stbb STB VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xi1p stbb STB VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xi2n stbi stbb VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xi2p stbi stbb VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xi3n polb POL VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xi3p polb POL VDD VDD sg13_hv_pmos w=0.6u l=0.5u
* delay line c1..c5 for the non-overlap gaps: L 8 um (drive / 16, load x 16) makes each stage a delay
* g of about 12 ns at tt, so every gap is several times the 3-4 ns of a starved switch-gate edge.
xd1n c1 stbi VSS VSS sg13_hv_nmos w=0.3u l=8u
xd1p c1 stbi VDD VDD sg13_hv_pmos w=0.6u l=8u
xd2n c2 c1 VSS VSS sg13_hv_nmos w=0.3u l=8u
xd2p c2 c1 VDD VDD sg13_hv_pmos w=0.6u l=8u
xd3n c3 c2 VSS VSS sg13_hv_nmos w=0.3u l=8u
xd3p c3 c2 VDD VDD sg13_hv_pmos w=0.6u l=8u
xd4n c4 c3 VSS VSS sg13_hv_nmos w=0.3u l=8u
xd4p c4 c3 VDD VDD sg13_hv_pmos w=0.6u l=8u
xd5n c5 c4 VSS VSS sg13_hv_nmos w=0.3u l=8u
xd5p c5 c4 VDD VDD sg13_hv_pmos w=0.6u l=8u

* non-overlapping phases, feed-forward: n1 = NOR(stbi, c4) is high only while stbi and its 4g copy
* are both low; n2 = NOR(c1, c5) only while both are high. On STB's rise n1 falls at 0 and n2
* rises at 5g; on its fall n2 falls at 1g and n1 rises at 4g: gaps of 5g and 3g (tt: s1 off at
* 5 ns, bottom plate at 48 ns, s2 on at 59 ns; s2 off at 19 ns, bottom plate back at 50 ns, s1 on
* at 57 ns), on drivers that are the same devices with the same loads.
xn1a n1 stbi VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xn1b n1 c4 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xn1c n1x stbi VDD VDD sg13_hv_pmos w=1.2u l=0.5u
xn1d n1 c4 n1x VDD sg13_hv_pmos w=1.2u l=0.5u
xn2a n2 c1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xn2b n2 c5 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xn2c n2x c1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u
xn2d n2 c5 n2x VDD sg13_hv_pmos w=1.2u l=0.5u
* phase-1 driver: n1 -> n1b -> p1g (s1 gate). The second inverter is starved by a series
* 0.3/8 um device on its output side, gate on the rail (about 2 uA): p1g's edges take about 3 ns
* (3.0 to 0.3 V), and the starver's channel, not a shared internal node, is what p1g sees.
xg1an n1b n1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xg1ap n1b n1 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xg1bn g1n n1b VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xg1bp g1p n1b VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xg1sn p1g VDD g1n VSS sg13_hv_nmos w=0.3u l=8u
xg1sp p1g VSS g1p VDD sg13_hv_pmos w=0.3u l=8u
* phase-2 driver, the same devices and load: n2 -> n2b -> p2g (s2 gate)
xg2an n2b n2 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xg2ap n2b n2 VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xg2bn g2n n2b VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xg2bp g2p n2b VDD VDD sg13_hv_pmos w=0.6u l=0.5u
xg2sn p2g VDD g2n VSS sg13_hv_nmos w=0.3u l=8u
xg2sp p2g VSS g2p VDD sg13_hv_pmos w=0.3u l=8u

* bottom-plate step: c4 (stbi 4g late), so the plate steps about 4g after STB rises (s1 open since
* well under 1g) and steps back about 4g after STB falls (s2 open since about 1.5g). The charge of a packet does not
* depend on whether the step comes before or after s2 closes, only that it falls between s1 opening
* and s2 opening, and that the step back comes after s2 has opened.
* bsel = XOR(c4, polb) = NOT(c4 polb + NOR(c4, polb)): high (bot at VSS) during the step with
* POL = 1, or when idle with POL = 0.
* xo = NOR(c4, polb)
xxa xo c4 VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xxb xo polb VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xxc xox c4 VDD VDD sg13_hv_pmos w=1.2u l=0.5u
xxd xo polb xox VDD sg13_hv_pmos w=1.2u l=0.5u
* AOI21: bsel = NOT(c4 polb + xo); series NMOS twice wide
xya bsel c4 ya VSS sg13_hv_nmos w=0.6u l=0.5u
xyb ya polb VSS VSS sg13_hv_nmos w=0.6u l=0.5u
xyc bsel xo VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xyd yb c4 VDD VDD sg13_hv_pmos w=1.2u l=0.5u
xye yb polb VDD VDD sg13_hv_pmos w=1.2u l=0.5u
xyf bsel xo yb VDD sg13_hv_pmos w=1.2u l=0.5u
.ends hokdet_injector
