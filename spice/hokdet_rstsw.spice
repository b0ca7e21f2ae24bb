* hokdet_rstsw: reset gate across C2 (A = SUM side, B = FB side).
* Sequence (one-shot): RST rises fast and falls slowly (>= 50 ns); RSTF rises with RST and falls fast
* about 20 ns after RST has fallen; RSTB is the complement of RSTF (low from RST's rise to RSTF's fall).
* - The main NMOS carries R_on. Its channel charge is released on RST's slow fall while the finisher
*   and the PMOS half still close the loop, so the OTA absorbs it.
* - The finisher opens last; what it leaves on SUM is the pedestal's main term. Each switch that
*   turns at that instant has a dummy on SUM turning the other way at the same instant, of the same
*   device type and length, so that the charges track over process, supply and temperature:
*     finisher (NMOS, opens as RSTF falls)    against the NMOS dummy (closes as RSTB rises);
*     PMOS half (opens as RSTB rises)         against the PMOS dummy (closes as RSTF falls).
*   The PMOS half's channel charge is set by V_SG = VREF (1 V) and does not scale with VDD, while the
*   NMOS pair's does: without the PMOS dummy no choice of the two NMOS widths held the pedestal at
*   both supply ends (design failures). The two NMOS widths were then set from the measured
*   sensitivities (bench pedestal at tt, 3.0 and 3.6 V) so that the sum is near zero at both.
* - Measured with these sizes (bench pedestal, signed, both resets, mV, 23 December, schematic):
*   see docs/review.md, row R4, for the corners and the mismatch run.
* SUM-side diffusions are kept minimal (leakage budget 20 fA at 27 C): single fingers; the PMOS
* devices sit in an n-well at VREF, so their SUM diffusions see no bias.
.subckt hokdet_rstsw A B RST RSTB RSTF VREF VSS
* main NMOS: W/L 1/1; R_on 5.8 kOhm at ss 3.0 V 0 C, 8.1 kOhm at ss 3.0 V 70 C (budget 10 kOhm);
* L 1 um for low off-state leakage
XMN  A RST  B VSS sg13_hv_nmos w=1u l=1u ng=1
* PMOS half: minimum size (0.3/0.4) in an n-well at VREF, so no back bias and no junction bias on SUM
XMP  A RSTB B VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
* finisher: NMOS at minimum L for the least charge; W 0.575 um with the NMOS dummy below sets the
* pedestal near zero at both supply ends (about +30 mV per um of W at 3.3 V on V_amp); R_on about
* 5 kOhm at ss, 3.0 V, so R_on*C2 = 0.5 ns settles the residue well within its 20 ns
XMF  A RSTF B VSS sg13_hv_nmos w=0.595u l=0.45u ng=1
* NMOS dummy on SUM: source and drain on A, gate on RSTB: takes back the finisher's charge (about
* -48 mV per um of W at 3.3 V); L 0.5 um, W 0.375 um from the two-width fit above
XMD  A RSTB A VSS sg13_hv_nmos w=0.375u l=0.5u ng=1
* PMOS dummy on SUM: the PMOS half's own device (0.3/0.4, n-well at VREF), source and drain on A,
* gate on RSTF: closes as the PMOS half opens and takes back its VDD-independent channel charge
XMDP A RSTF A VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends hokdet_rstsw
