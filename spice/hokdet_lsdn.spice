* hokdet_lsdn: level shifter down, A (0/VDD) to Y (0/DVDD), non-inverting.
* Ports: A Y VDD DVDD VSS.
* An inverter on VDD makes ab; the output is an NMOS push-pull on DVDD: mnu (drain DVDD, gate A)
* pulls Y up, mnd (gate ab) pulls it down. Both gates swing to VDD, so both NMOS have 2 V or more of
* gate drive even at DVDD 1.32 V (mnu, V_GS = VDD - DVDD >= 1.7 V, passes DVDD fully), and no
* device on the 1.2 V side has to switch on only 1.08 V of gate drive. No static current: one of
* the two is off in either state; they overlap only for the inverter's delay (a few hundred ps).
.subckt hokdet_lsdn A Y VDD DVDD VSS
* input inverter: near-minimum, its load is one NMOS gate (about 2 fF)
xmn1 ab A VSS VSS sg13_hv_nmos w=0.3u l=0.5u
xmp1 ab A VDD VDD sg13_hv_pmos w=0.6u l=0.5u
* push-pull: W 1 um, L 0.5 um: about 100 uA at V_GS 2 V (tables: gmid_sg13_hv_nmos, L 0.5 um,
* V_GS 2 V, 194 uA/um), so a stdcell input and wire (about 5 fF) swing in well under 1 ns
xmnu DVDD A Y VSS sg13_hv_nmos w=1u l=0.5u
xmnd Y ab VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends hokdet_lsdn
