* hokdet_comp
.subckt hokdet_comp VDD VSS INP INN OUT IB

* wire loads on the inputs
xcwp INP VSS cparasitic c=5f    $ estimate: AMP or VH route to the input pair, 5 fF
xcwn INN VSS cparasitic c=5f    $ estimate: the other input's route, 5 fF

* bias
xmb0 IB IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1        $ IB diode, 1 uA from hokdet_bias: 0.5 uA/um, gm/ID 6 (tables: gmid_sg13_hv_pmos, L 2 um)
xmt TAIL IB VDD VDD sg13_hv_pmos w=12u l=2u ng=6      $ tail 6 uA: six units of the IB diode

* input pair
xm1 S1 INP TAIL TAIL sg13_hv_pmos w=43.2u l=2u ng=9   $ INP side, 9 fingers of 4.8/2 um, 86 um2: 0.48 mV of sigma(V_T); 3 uA, gm/ID 15 (bench comp, tt)
xm2 S2 INN TAIL TAIL sg13_hv_pmos w=48u l=2u ng=10    $ INN side, 10 fingers of the same unit, 96 um2: ratio 10/9 sets delta = ln(10/9)/(gm/ID), 7.15 mV at tt

* cascodes and loads
xmc1 D1 VSS S1 S1 sg13_hv_pmos w=2u l=1u ng=1         $ cascode, gate on VSS: S1 0.95 V at tt (0.86 V ff 70 C), keeps the pair's drain and Miller charge still
xmc2 D2 VSS S2 S2 sg13_hv_pmos w=2u l=1u ng=1         $ matched to xmc1
xr1 D1 VSS VSS rppd w=0.5u l=420u                     $ 217 kOhm: D1 0.64 V at 3 uA, stage-1 gain 9.5; no V_T in the load (bench comp, tt)
xr2 D2 VSS VSS rppd w=0.5u l=420u                     $ matched to xr1

* stage 2: PMOS pair on a long NMOS mirror
xm3t S3 IB VDD VDD sg13_hv_pmos w=6u l=2u ng=3        $ stage-2 tail 3 uA: three units of the IB diode
xm3a O2 D1 S3 S3 sg13_hv_pmos w=6u l=1.5u ng=2        $ 9 um2, 1.5 uA: 1.5 mV of sigma(V_T) a device, the pair 0.22 mV at the input over stage 1's gain
xm3b G4 D2 S3 S3 sg13_hv_pmos w=6u l=1.5u ng=2        $ matched to xm3a
xm4a G4 G4 VSS VSS sg13_hv_nmos w=2u l=4u ng=1        $ mirror diode, 1.5 uA at 0.84 V: 8 um2, 0.07 mV at the input per mV of V_T (bench comp, tt)
xm4b O2 G4 VSS VSS sg13_hv_nmos w=2u l=4u ng=1        $ mirror output: O2 rises as INP passes the trip

* logic: O2 to OUT
xi1n O3 O2 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1      $ trips where it sinks its 1 uA load, about 0.5 V, near O2's low rail: O2 swings less on a slow ramp
xi1p O3 IB VDD VDD sg13_hv_pmos w=2u l=2u ng=1        $ current-source load, 1 uA from the IB diode: the trip does not follow VDD
xi2n OUT O3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ output: the one-shot's input gate and route, a few ns
xi2p OUT O3 VDD VDD sg13_hv_pmos w=2.5u l=0.4u ng=1
.ends hokdet_comp
