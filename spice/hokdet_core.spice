* hokdet_core: the charge amplifier core: OTA, reset gate and the 3x3 capacitor array (the drawn block).
* OTA: INP = VREF, INN = SUM, OUT = AMP. C2: TOP = SUM, BOT = FB. Reset gate: A = SUM, B = FB.
* In the channel AMP and FB are one net; the stability bench breaks the loop between them.
* Drawn: layout/hokdet_core.py. Its wiring comes from the extraction (signoff/core.toml), so this
* netlist carries no estimated wire loads.
.include hokdet_ota.spice
.include hokdet_rstsw.spice
.include hokdet_caparray.spice
.subckt hokdet_core VDD VSS VREF SUM AMP FB RST RSTB RSTF IB
XOTA VDD VSS VREF SUM AMP IB hokdet_ota
XCAP SUM FB VREF hokdet_caparray
XRST SUM FB RST RSTB RSTF VREF VSS hokdet_rstsw
.ends hokdet_core
