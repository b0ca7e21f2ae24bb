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
* - The finisher is sized against the dummy, not the other way: the dummy is near the least device.
*   Against the real one-shot's edges (RSTF falls in about 0.35 ns, RSTB rises 0.09 ns after it),
*   the split was measured with bench/pedestal.sp's deck and the parts taken apart one at a time
*   (tt, 3.0 / 3.6 V, mV on V_amp): finisher 0.67/0.45 with no dummy +14.1 / +20.1; finisher
*   0.3/0.45 with no dummy +5.0 / +6.8; dummy 0.3/0.5 -12.2 / -16.8. Nearly all of the finisher's
*   charge (about 0.88) lands on SUM, since SUM carries the 1 pF detector and the FB side only
*   tens of fF. Finisher W moves the pedestal by about +25 mV/um at 3.0 V and +36 mV/um at 3.6 V.
*   The pedestal bench takes V_amp's settled level in reset (10 ns before RST begins to fall) and
*   its level 300 ns after RSTF has fallen, on resets fired after the power-up has settled. A first
*   sizing (0.575/0.45) was centred on an earlier reference, RST's 90 % point, where the main gate's
*   falling edge had already moved V_amp by about 0.85 mV; on the settled reference it read -1.2 to
*   -2.7 mV. With 0.64/0.45 the bench gives (worst of two resets, magnitude, mV; the full sign-off
*   run of 22 December): tt 0.38 (3.0 V), 0.80 (3.6 V); ss_cold 0.12, 0.84; ss_hot 0.45, 0.47;
*   ff_hot 0.77, 0.68. Mismatch at the earlier
*   sizing moved it by about 0.14 mV (sigma, six seeds at tt, 3.6 V), so the worst corners keep
*   little more than one sigma. A supply slope of 0.1 to 0.5 mV per 0.6 V is left: every NMOS knob
*   (finisher W or L, dummy L) scales about 1.5x from 3.0 to 3.6 V, as the slope does.
* SUM-side diffusions are kept minimal (leakage budget 20 fA at 27 C): single fingers.
.subckt hokdet_rstsw A B RST RSTB RSTF VREF VSS
* main NMOS: W/L 1/1; R_on 5.8 kOhm at ss 3.0 V 0 C, 8.1 kOhm at ss 3.0 V 70 C (budget 10 kOhm);
* L 1 um for low off-state leakage
XMN  A RST  B VSS sg13_hv_nmos w=1u l=1u ng=1
* PMOS half: minimum size (0.3/0.4) in an n-well at VREF, so no back bias and no junction bias on SUM
XMP  A RSTB B VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
* finisher: NMOS 0.64/0.45 on RSTF: minimum L for the least charge; W from the measured split (see
* above), each 0.01 um moves the pedestal about 0.3 mV; R_on 4.3 kOhm (ss 0 C) to 5.8 kOhm (ss 70 C)
* at 3.0 V, so R_on*C2 = 0.6 ns settles the residue well within its 20 ns
XMF  A RSTF B VSS sg13_hv_nmos w=0.64u l=0.45u ng=1
* SUM dummy: NMOS 0.3/0.5, source and drain on A, gate on RSTB: least width; takes back 12.2 mV
* at 3.0 V (16.8 mV at 3.6 V), about what the finisher and the PMOS half leave together
XMD  A RSTB A VSS sg13_hv_nmos w=0.3u l=0.5u ng=1
.ends hokdet_rstsw
