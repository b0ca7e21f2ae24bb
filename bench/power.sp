power: mean power of all supplies of the channel at 1 nA input
* Row: power (p_mw), at typical, 3.3 V and 27 C.
* The channel runs at +1 nA; power is the mean of VDD's and DVDD's power (I_REF's source included,
* since it hangs from VDD) over one whole pulse period, from the first DN pulse after t_on to the second.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} 1n)
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(dn) v(vdd) v(dvdd) i(vvdd) i(vdvdd)
.control
tran 20n 55u uic
meas tran vdd_end find v(vdd) at=54u
let th = vdd_end/2
meas tran tdn1 when v(dn)=$&th rise=1 from=4u
meas tran tdn2 when v(dn)=$&th rise=2 from=4u
let p_all = -v(vdd)*i(vvdd) - v(dvdd)*i(vdvdd)
meas tran p_avg avg p_all from=$&tdn1 to=$&tdn2
let p_mw = p_avg*1e3
print p_mw
.endc
.end
