* hokdet_clamp: clamp on SUM against a large overload that draws current out of SUM (review R6).
* With more drawn from SUM than the OTA sources through the reset gate (about 8 uA), SUM falls to
* the substrate junctions near -0.8 V; the open reset gate's NMOS devices (gates at 0 V) then
* conduct and tie AMP to SUM, and the channel fires DN for a negative input. The clamp holds SUM
* near 0.1 to 0.25 V instead, where those gates stay off.
* One NMOS source follower: gate on VREF, source on SUM, drain on VDD, bulk on VSS. It conducts only
* once SUM falls about V_T below VREF; the current comes from VDD, so VREF (a DAC output) carries
* only the gate. While the loop holds SUM at VREF its V_GS is the OTA's offset with 1 V of back
* bias: what it adds to SUM is its subthreshold current from VDD and its source junction to the
* substrate (1 V reverse), of opposite signs (bench leak).
* No device for the other sign: current pushed into SUM stops near 2 V on the reset gate's PMOS
* diffusions into their n-well at VREF, where the open gate's NMOS devices stay off (AMP is low),
* and the rows hold at +40 uA without one (bench overload). A MOS clamp that turned on within about
* 0.6 V of VREF would carry far more than SUM's budget at VREF (estimate: about 100 mV a decade of
* subthreshold current at 70 C).
.subckt hokdet_clamp SUM VREF VDD VSS
* W/L 8/0.5 in two fingers: 40 uA drawn with SUM at 0.13 V (ss, 0 C, 3.0 V) to 0.26 V (ff, 70 C,
* 3.6 V), 0.19 V at tt (DC runs of the device alone), so the reset gate's NMOS devices see V_GS of
* -0.13 V or less; L 0.5 um, near the hv minimum, for the most current per um of SUM junction. At
* SUM = VREF its current is 0.9 fA at tt, 0.7 fA at ss 0 C, 12.9 fA at ss 70 C, 5.3 fA at ff 70 C
* (bench leak, i_clamp_fa, 23 December)
XMC VDD VREF SUM VSS sg13_hv_nmos w=8u l=0.5u ng=2
.ends hokdet_clamp
