* hokdet_caparray: feedback capacitor C2 as the centre unit of a common-centroid 3x3 cap_cmim array.
* Every unit is drawn alike, 8.11 x 8.11 um: 1.5 fF/um2 x 65.8 um2 + 40 aF/um x 32.4 um = 100.0 fF
* (cap_typ), so the centre sees the same neighbours and etch on all four sides.
* TOP = C2's top plate (PLUS, Metal3 side), the SUM side; BOT = C2's bottom plate, the FB side.
* The eight dummies have both plates on DUM (VREF in the core): no charge, no leakage path to SUM.
.subckt hokdet_caparray TOP BOT DUM
* C2, the centre unit: 20 fC per pulse at 0.2 V
XC2  TOP BOT cap_cmim w=8.11u l=8.11u
* eight matched dummy units, ring around the centre
XD1  DUM DUM cap_cmim w=8.11u l=8.11u
XD2  DUM DUM cap_cmim w=8.11u l=8.11u
XD3  DUM DUM cap_cmim w=8.11u l=8.11u
XD4  DUM DUM cap_cmim w=8.11u l=8.11u
XD5  DUM DUM cap_cmim w=8.11u l=8.11u
XD6  DUM DUM cap_cmim w=8.11u l=8.11u
XD7  DUM DUM cap_cmim w=8.11u l=8.11u
XD8  DUM DUM cap_cmim w=8.11u l=8.11u
.ends hokdet_caparray
