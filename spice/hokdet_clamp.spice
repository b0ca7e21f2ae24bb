* hokdet_clamp
.subckt hokdet_clamp SUM VREF VDD VSS

* current drawn out of SUM
* Gate on VREF, source on SUM, drain on VDD: conducts only once SUM falls about V_T below VREF, and the
* current comes from VDD, so VREF (a DAC output) carries only the gate (review R6).
XMC VDD VREF SUM VSS sg13_hv_nmos w=8u l=0.5u ng=2      $ 40 uA with SUM at 0.13 V (ss 0 C, 3.0 V) to 0.26 V (ff 70 C, 3.6 V), 0.19 V tt; L 0.5 um for the most current per um of SUM junction; 0.9 fA at SUM = VREF, tt, 12.9 fA ss 70 C (bench leak, 23 December)

* current pushed into SUM: sense
* Keep every device of this group off SUM's diffusions: only xms's gate sits on SUM, so at SUM = VREF
* the group adds no junction or channel current to SUM. xms against xmr (three times its width, gate on
* VREF) is a current comparator: N falls once xms carries three times its current at VREF, SUM about
* 0.3 V above VREF, well short of the reset gate's PMOS diffusions into their n-well at VREF.
xmr DR VREF VSS VSS sg13_hv_nmos w=0.9u l=20u ng=1      $ reference, about 0.3 uA at V_GS = VREF; L 20 um: static current 0.45-0.85 uA for the whole clamp over the corners (DC sweep, /work/runs/os/dev/dev5.sp)
xms N SUM VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1        $ sense, a third of xmr: N falls at SUM 1.27-1.35 V over tt, ss 0/70 C, ff 0/70 C, 3.0-3.6 V (same sweep)
xmp1 DR DR VDD VDD sg13_hv_pmos w=1u l=4u ng=1          $ mirror diode, about 0.3 uA
xmp2 N DR VDD VDD sg13_hv_pmos w=1u l=4u ng=1           $ 1:1 copy into N
* N rests at about VREF + 0.75 V, not VDD, so that it swings only about 1 V to turn xmcp on
xmk VSS VREF N N sg13_hv_pmos w=0.3u l=1u ng=1          $ holds N near 1.8 V at rest (1.74-1.85 V over the corners, same sweep): xmcp's V_SG about -0.8 V there

* current pushed into SUM: the sink to VSS
xmcp VSS N SUM VREF sg13_hv_pmos w=4u l=0.5u ng=1      $ source follower from N: +100 uA for 2 us moves VREF by 0.078 mV, SUM held near 1.45 V (15.1 mV without it, review R10; bench overload, tt, /work/runs/os/ov1-tt); n-well at VREF: no bias on its SUM diffusion at rest
.ends hokdet_clamp
