* hokdet_ota: folded-cascode OTA of the charge amplifier, sg13_hv devices, 3.0-3.6 V.
* PMOS input pair at 1.0 V common mode (INP = VREF, INN = SUM), NMOS folding sinks, NMOS cascodes,
* low-voltage PMOS cascode mirror on top; single-ended OUT, non-inverting from INP.
* Compensated by its load: the dominant pole is at OUT (C_AMP, the comparator inputs and, through
* C2 or the reset gate, SUM). The mirror pole (D1) is kept near 25 MHz, above both loops' crossovers.
* Bias: hokdet_bias sinks 2 uA from IB; MPIB holds IB as a diode to VDD and every current below is a
* mirror of it (nothing self-biased). Supply current: 2 + 2 + 1 + 1 + 16 + 2 x 8 = 38 uA of 40.
* Sizes from tables: gmid_sg13_hv_pmos and gmid_sg13_hv_nmos (27 C, typical), checked at the
* operating point (tt, 3.3 V): gm1 137 uS, A0 88 dB, folding nodes 0.45 V, D1 1.88 V.
* Offset (kit mismatch: A_VT 4.5 mV um pmos, 7 mV um nmos), input-referred, by device group from a
* 30-seed run each: input pair 0.26 mV, sinks 0.22 mV, top mirror 0.27 mV, the rest 0.01 mV:
* sigma(Vos) about 0.45 mV in all.
.subckt hokdet_ota VDD VSS INP INN OUT IB
* ---- bias ----
* IB diode: the 2 uA unit of all PMOS mirrors; L 4 um, V_SG 1.0 V, gm/ID 5.6 (tables: gmid_sg13_hv_pmos, L 4 um)
XMPIB  IB   IB   VDD VDD sg13_hv_pmos w=5u   l=4u ng=1
* tail: 8 units = 16 uA, same L and density as MPIB; V_SD 1.6 V at 3.3 V, 1.3 V at 3.0 V
XMPT   TAIL IB   VDD VDD sg13_hv_pmos w=40u  l=4u ng=8
* 2 uA into the sink-bias diode MNB1 (one unit)
XMPB1  VBN1 IB   VDD VDD sg13_hv_pmos w=5u   l=4u ng=1
* 1 uA into the NMOS-cascode bias diode MNB2 (half unit)
XMPB2  VBN2 IB   VDD VDD sg13_hv_pmos w=2.5u l=4u ng=1
* sink-bias diode: 2 uA, one unit of the sinks (4/15: gm/ID 4.9, strong inversion for matching)
XMNB1  VBN1 VBN1 VSS VSS sg13_hv_nmos w=4u   l=15u ng=1
* NMOS-cascode gate: diode at low density (1 uA, 0.6/12), V_GS 1.29 V puts the folding nodes at 0.45 V
XMNB2  VBN2 VBN2 VSS VSS sg13_hv_nmos w=0.6u l=12u ng=1
* 1 uA (half unit of MNB1) into the PMOS-cascode bias diode MPB3
XMNB3  VBP2 VBN1 VSS VSS sg13_hv_nmos w=2u   l=15u ng=1
* PMOS-cascode gate: diode at low density (0.5/14), V_SG 2.0 V leaves the top mirror V_SD 0.8 V
XMPB3  VBP2 VBP2 VDD VDD sg13_hv_pmos w=0.5u l=14u ng=1
* ---- input pair ----
* 8 uA each; W/L 200/2: gm/ID 17, gm 137 uS (tables: gmid_sg13_hv_pmos, L 2 um, V_SG 0.67 V);
* 400 um2 each for 1/f noise and sigma(dV_T) 0.32 mV (0.26 mV simulated); C_gg about 1 pF each
XM1    F1   INP  TAIL TAIL sg13_hv_pmos w=200u l=2u ng=20
XM2    F2   INN  TAIL TAIL sg13_hv_pmos w=200u l=2u ng=20
* ---- folding sinks ----
* 16 uA each (8 units): 8 uA from the pair + 8 uA for the output branch; gm/ID 4.9 (V_ov about
* 0.35 V) keeps their offset share at gm_s/gm1 = 0.57; 480 um2 each for matching; gm/gds 180
XMN3   F1   VBN1 VSS VSS sg13_hv_nmos w=32u  l=15u ng=8
XMN4   F2   VBN1 VSS VSS sg13_hv_nmos w=32u  l=15u ng=8
* ---- NMOS cascodes ----
* 8 uA each; W/L 10/1, gm/ID 13, gm 104 uS, gm/gds 116 (tables: gmid_sg13_hv_nmos, L 1 um)
XMN5   D1   VBN2 F1  VSS sg13_hv_nmos w=10u  l=1u ng=2
XMN6   OUT  VBN2 F2  VSS sg13_hv_nmos w=10u  l=1u ng=2
* ---- PMOS cascode mirror (low-voltage type) ----
* mirror: 8 uA each, W/L 4/4, V_SG 1.42 V, gm/ID 2.6: small gate area (C_gg about 0.1 pF for
* both) puts the mirror pole near 25 MHz, while the low gm/ID holds its offset share to 0.27 mV
XMP7   S7   D1   VDD VDD sg13_hv_pmos w=4u   l=4u ng=1
XMP8   S8   D1   VDD VDD sg13_hv_pmos w=4u   l=4u ng=1
* cascodes: 8 uA, W/L 10/1, gm/ID 7.8, gm/gds 330 (tables: gmid_sg13_hv_pmos, L 1 um)
XMP9   D1   VBP2 S7  VDD sg13_hv_pmos w=10u  l=1u ng=2
XMP10  OUT  VBP2 S8  VDD sg13_hv_pmos w=10u  l=1u ng=2
.ends hokdet_ota
