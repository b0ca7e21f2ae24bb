* hokdet_bias: NMOS cascode mirrors of the bench's I_REF (1 uA pushed into IREF from VDD).
* Sinks 2 uA from IB_OTA and 1 uA each from IB_CUP, IB_CDN and IT. Each consumer holds its pin
* with a PMOS diode to VDD, so the outputs sit at VDD - 0.9 to 1 V (2.0 to 2.7 V over 3.0-3.6 V):
* the cascodes keep every mirror device at the input diode's VDS, so the ratio holds over supply.
* Input: IREF = VGS(cascode) + VGS(mirror), about 1.7 V; output compliance about 1.0 V.
* Its only supply current is I_REF itself (1 uA); no self-biased loop, no start-up needed.
.subckt hokdet_bias VDD VSS IREF IB_OTA IB_CUP IB_CDN IT
* ---- input stack: diode-connected cascode over the diode-connected mirror device ----
xmc0 IREF IREF NB VSS sg13_hv_nmos w=2u l=1u ng=1   $ cascode diode: its gate is the cascode line, 1 uA at 0.5 uA/um
xmb0 NB NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ mirror unit, 1 uA: 0.5 uA/um at L 4 um, gm/ID about 6 (tables: gmid_sg13_hv_nmos, L 4 um): strong inversion for matching
* ---- outputs: mirror unit(s) on NB, cascode on IREF ----
xmb1 S1 NB VSS VSS sg13_hv_nmos w=4u l=4u ng=2      $ IB_OTA, two units: 2 uA
xmc1 IB_OTA IREF S1 VSS sg13_hv_nmos w=4u l=1u ng=2 $ cascode, two units
xmb2 S2 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ IB_CUP, 1 uA
xmc2 IB_CUP IREF S2 VSS sg13_hv_nmos w=2u l=1u ng=1 $ cascode
xmb3 S3 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ IB_CDN, 1 uA
xmc3 IB_CDN IREF S3 VSS sg13_hv_nmos w=2u l=1u ng=1 $ cascode
xmb4 S4 NB VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ IT, 1 uA (the one-shot's timing current)
xmc4 IT IREF S4 VSS sg13_hv_nmos w=2u l=1u ng=1     $ cascode
.ends hokdet_bias
