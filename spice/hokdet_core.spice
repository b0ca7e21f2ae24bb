* hokdet_core: the charge amplifier core: OTA, reset gate and the 3x3 capacitor array (the drawn block).
* OTA: INP = VREF, INN = SUM, OUT = AMP. C2: TOP = SUM, BOT = FB. Reset gate: A = SUM, B = FB.
* In the channel AMP and FB are one net; the stability bench breaks the loop between them.
.include hokdet_ota.spice
.include hokdet_rstsw.spice
.include hokdet_caparray.spice
.subckt hokdet_core VDD VSS VREF SUM AMP FB RST RSTB RSTF IB
XOTA VDD VSS VREF SUM AMP IB hokdet_ota
XCAP SUM FB VREF hokdet_caparray
XRST SUM FB RST RSTB RSTF VREF VSS hokdet_rstsw
* estimate: SUM wiring, C2 top plate to the input gate and the reset gate
XCPS SUM VSS cparasitic c=10f
* estimate: AMP wiring, OTA output to the two comparator inputs
XCPA AMP VSS cparasitic c=15f
* estimate: FB wiring, C2 bottom plate to the reset gate (bottom plate to substrate not modelled by cap_cmim)
XCPF FB VSS cparasitic c=10f
.ends hokdet_core
