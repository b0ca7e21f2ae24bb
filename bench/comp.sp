hokdet comp bench: comparator trip shift, delays on two ramps, gain and supply current
* One hokdet_comp (as comp_up) biased from hokdet_bias (IB_CUP), INN on VH = 1.2 V through the bench
* reference source (1 kOhm, 10 nF), INP on a ramp through 1 kOhm, OUT loaded by the one-shot's CUP
* input gate (its input inverter's devices) and a route estimate.
* shift_mv: the static trip point from a DC sweep of INP (OUT at VDD/2), as its distance below INN,
*   i.e. toward VREF: no ramp delay is in it.
* td_fast_ns, td_slow_ns: from the ramp's crossing of that static trip point to OUT at VDD/2,
*   0.5 V/us and 0.01 V/us ramps; the trip point, not INN, since OUT fires delta early by design.
* a2_db: the two analog stages' DC gain (INP to O2, peak of the sweep's slope); a_db: INP to the
*   first inverter's output, the comparator's gain up to its logic.
* i_ua: the comparator's supply current, its IB diode included, the larger of OUT low and OUT high.
* i_int_ua: the same while the channel integrates, V_amp at VREF: comp_up's case (INP 1.0 V, INN on
*   VH 1.2 V) and comp_dn's (INP on VL 0.8 V, INN 1.0 V), the larger; the pair is fully steered.
.include $ROOT/spice/hokdet_bias.spice
.include $ROOT/spice/hokdet_comp.spice

vdd VDD 0 {vdd}
vcs VDD VDDC 0
iref VDD IREF 1u
rref VDD IREF 1G
xb VDD 0 IREF IBOTA IBCUP IBCDN IT hokdet_bias
xdota IBOTA IBOTA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xdcdn IBCDN IBCDN VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xdit IT IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1

* references and input
vvh VHS 0 1.2
rvh VHS INN 1k
cvh INN 0 10n
vin INS 0 dc 1.17 pwl(0 1.175 0.5u 1.178 2.7u 1.200 2.8u 1.160 3.5u 1.160 3.62u 1.220 3.8u 1.220)
rin INS INP 1k

xc VDDC 0 INP INN OUT IBCUP hokdet_comp

* load: the one-shot's CUP input inverter and its route
xl1 0 OUT 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xl2 VDD OUT VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xcw OUT 0 cparasitic c=3f    $ * estimate: comparator output route to the one-shot

.control
save v(OUT) v(INP) v(INN) v(xc.O2) v(xc.O3) i(vcs) v(VDD)
dc vin 1.17 1.22 0.0001
meas dc vdd_v find v(VDD) at=1.17
let vh = vdd_v/2
meas dc vtrip find v(INP) when v(OUT)=vh rise=1
meas dc vinn find v(INN) at=1.17
meas dc i_lo find i(vcs) at=1.17
meas dc i_hi find i(vcs) at=1.219
let g2 = abs(deriv(v(xc.O2)))
let g3 = abs(deriv(v(xc.O3)))
meas dc g2max max g2
meas dc g3max max g3
let shift_mv = (vinn - vtrip)*1e3
let a2_db = 20*log10(g2max)
let a_db = 20*log10(g3max)
let i_ua = max(i_lo, i_hi)*1e6
echo "shift_mv = $&shift_mv"
echo "a2_db = $&a2_db"
echo "a_db = $&a_db"
echo "i_ua = $&i_ua"
* the DC plot's values, carried into the transient as variables
set vt = "$&vtrip"
set vhalf = "$&vh"
set vlow = "$&vdd_v"
* set V_amp at VREF: comp_up's case, then comp_dn's with INN on 1.0 V (the 10 nF is open in DC)
dc vin 0.99 1.01 0.01
meas dc i_up find i(vcs) at=1.0
set iup_text = "$&i_up"
alter vvh dc=1.0
dc vin 0.79 0.81 0.01
meas dc i_dn find i(vcs) at=0.8
alter vvh dc=1.2
let iup_ua = 1e6*$iup_text
let idn_ua = 1e6*i_dn
echo "comp: integrating, comp_up's case $&iup_ua uA, comp_dn's $&idn_ua uA"
let i_int_ua = iup_ua
if idn_ua > iup_ua
  let i_int_ua = idn_ua
end
echo "i_int_ua = $&i_int_ua"
tran 0.2n 3.8u
meas tran ts0 when v(INP)=$vt rise=1 td=0.5u
meas tran ts1 when v(OUT)=$vhalf rise=1 td=0.5u
meas tran tf0 when v(INP)=$vt rise=1 td=3.4u
meas tran tf1 when v(OUT)=$vhalf rise=1 td=3.4u
meas tran out_before find v(OUT) at=3.45u
if out_before > 0.1*$vlow
  echo "comp: OUT not low before the fast ramp"
  quit 1
end
let td_slow_ns = (ts1 - ts0)*1e9
let td_fast_ns = (tf1 - tf0)*1e9
echo "td_fast_ns = $&td_fast_ns"
echo "td_slow_ns = $&td_slow_ns"
.endc
.end
