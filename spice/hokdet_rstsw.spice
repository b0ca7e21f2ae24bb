* hokdet_rstsw: reset gate across C2 (A = SUM side, B = FB side).
* Sequence (one-shot): RST rises fast and falls slowly (>= 50 ns); RSTF rises with RST and falls fast
* about 20 ns after RST has fallen; RSTB is low from RST's rise to RSTF's fall (see below).
* - The main NMOS carries R_on. Its channel charge is released on RST's slow fall while the finisher
*   and the PMOS half still close the loop, so the OTA absorbs it (V_amp back within 0.1 mV before
*   RSTF falls, simulated).
* - The finisher opens last and its SUM share is what remains. The SUM dummy (gate RSTB) and the PMOS
*   half (gate RSTB) turn the other way at that same instant and take it back.
*   This needs RSTB to rise with RSTF's fall (the complement of RSTF): with RSTB the complement of
*   RST, the dummy acts while the loop is still closed and cancels nothing, and the finisher alone
*   leaves +6.2 mV (3.0 V) and +8.7 mV (3.6 V) at tt (bench/pedestal.sp, first cut).
* - The finisher is sized against the dummy, not the other way: the dummy is near the least device,
*   and both were set from the measured split (bench/pedestal.sp, swept at tt, ss_cold and ff_hot,
*   3.0 and 3.6 V): finisher 0.67/0.45 with dummy 0.3/0.5 leaves -0.49 / +0.86 mV (tt),
*   -0.30 / +0.95 mV (ss_cold), -0.83 / +0.66 mV (ff_hot) at 3.0 / 3.6 V. A longer dummy L flattens
*   the supply slope, a wider finisher raises the centre (about 25 mV per um); about 1.3 mV per 0.6 V
*   of supply slope is left, so the margin to 1 mV is thin. Slower RSTF/RSTB edges (10-30 ns) were
*   tried and make it worse: the finisher's charge is not absorbed through its own weak channel.
* SUM-side diffusions are kept minimal (leakage budget 20 fA at 27 C): single fingers.
.subckt hokdet_rstsw A B RST RSTB RSTF VREF VSS
* main NMOS: W/L 1/1; R_on 5.8 kOhm at ss 3.0 V 0 C, 8.1 kOhm at ss 3.0 V 70 C (budget 10 kOhm);
* L 1 um for low off-state leakage
XMN  A RST  B VSS sg13_hv_nmos w=1u l=1u ng=1
* PMOS half: minimum size (0.3/0.4) in an n-well at VREF, so no back bias and no junction bias on SUM
XMP  A RSTB B VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
* finisher: NMOS 0.67/0.45 (minimum L) on RSTF, twice the dummy's gate area (charge split measured, see above)
XMF  A RSTF B VSS sg13_hv_nmos w=0.67u l=0.45u ng=1
* SUM dummy: NMOS 0.3/0.5, source and drain on A, gate on RSTB: half the finisher's gate area
XMD  A RSTB A VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
.ends hokdet_rstsw
