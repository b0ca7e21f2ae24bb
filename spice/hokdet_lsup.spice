* hokdet_lsup: level shifter up, A (0/DVDD, 1.08-1.32 V logic) to Y (0/VDD, 3.0-3.6 V), non-inverting.
* Ports: A Y VDD DVDD VSS.
* A cross-coupled PMOS latch pulled down by two NMOS. mn1 takes A on its gate; mn2 has its gate on
* DVDD and its source on A, so it conducts when A is low (V_GS = DVDD) and is off when A is high
* (V_GS = 0): the complement of A without an inverter on the 1.2 V side, and both pull-downs see
* the same gate drive, DVDD. When A falls the driver of A sinks mn2's current for the ns that the
* latch takes to flip; in the steady state no current flows.
* Sized at the hardest pair (review DR9): DVDD 1.08 V against VDD 3.6 V, sf, 0 C. There an NMOS with
* 1.08 V on its gate must overpower a PMOS with 3.6 V on its gate. Measured there (single devices,
* V_DS 1.8 V and 3.6 V): the pull-down, W/L 2 um/0.5 um, carries 59 uA; the load, 0.3 um/4 um,
* 11 uA (at L 2 um it was 22 uA, a margin of only 2.7:1). Each pull-down wins by over 5:1 and the
* latch flips in about 2 ns.
.subckt hokdet_lsup A Y VDD DVDD VSS
* pull-downs: W 2 um, L 0.5 um (ratio above; L above the 0.45 um minimum for matching of the pair)
xmn1 n1 A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
xmn2 n2 DVDD A VSS sg13_hv_nmos w=2u l=0.5u ng=2
* cross-coupled loads: weak on purpose, W 0.3 um, L 4 um (ratio above)
xmp1 n1 n2 VDD VDD sg13_hv_pmos w=0.3u l=4u
xmp2 n2 n1 VDD VDD sg13_hv_pmos w=0.3u l=4u
* output inverter on n1 (low when A is high): Y = A. NMOS 0.6 um, PMOS 1.2 um at L 0.5 um drive the
* injector's input inverter (about 3 fF) and wire in well under 1 ns.
xmn3 Y n1 VSS VSS sg13_hv_nmos w=0.6u l=0.5u
xmp3 Y n1 VDD VDD sg13_hv_pmos w=1.2u l=0.5u
* the same inverter on n2, unloaded, so that both latch nodes carry equal load and flip alike
xmn4 n2o n2 VSS VSS sg13_hv_nmos w=0.6u l=0.5u
xmp4 n2o n2 VDD VDD sg13_hv_pmos w=1.2u l=0.5u
.ends hokdet_lsup
