* hokdet_lsup
.subckt hokdet_lsup A Y VDD DVDD VSS

* pull-downs
* Give xmn2 its gate on DVDD and its source on A: it conducts when A is low, so the complement of A
* needs no inverter on the 1.2 V side.
xmn1 n1 A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2      $ 59 uA at 1.08 V gate (sf, 0 C, 3.6 V): over 5:1 against a load
xmn2 n2 DVDD A VSS sg13_hv_nmos w=2u l=0.5u ng=2     $ the same device, the same gate drive (DVDD)

* cross-coupled loads
xmp1 n1 n2 VDD VDD sg13_hv_pmos w=0.3u l=4u          $ weak on purpose: 11 uA at sf, 0 C, 3.6 V
xmp2 n2 n1 VDD VDD sg13_hv_pmos w=0.3u l=4u          $ the same device

* wake-up hold
* Pull n2 low whenever n1 is high: with DVDD absent (both pull-downs off) n1 has no path down and n2
* has one, so the latch wakes with n1 high and Y low.
xmn5 n2 n1 VSS VSS sg13_hv_nmos w=0.3u l=2u          $ Y woke low even with xmp2 4x stronger, five process corners, 0-70 C, 0.1-10 us ramps (runs inj/dev/ls)

* output inverter
xmn3 Y n1 VSS VSS sg13_hv_nmos w=0.3u l=0.5u         $ small load on n1; drives the injector's STB input (about 20 fF): 3.9 to 5.4 ns worst edge (bench ls, run inj/ls-v4)
xmp3 Y n1 VDD VDD sg13_hv_pmos w=0.6u l=0.5u         $ twice the NMOS width for equal edges
.ends hokdet_lsup
