i50: reset settling and pulse rate at +-50 nA, whole channel on transistors
* Rows: reset_settle (t_settle_ns), rate_50n (f_mhz), osbias_current (i_os_ua).
* For each reset k (the 3rd to the 8th after I_in steps on at t_on, once the rate is steady): from RST's rising edge
* to V_amp's last entry into VREF(pin) +- 2 mV before RST falls. A reset at whose falling edge V_amp
* is outside the band fails the run. t_settle_ns is the worst over resets and both signs; f_mhz is
* the rate of the slower sign over the same pulses.
* i_os_ua: the one-shot's and hokdet_bias's supply current with the bench's I_REF (1 uA and its
* 1 GOhm) added, averaged over the same five whole periods (3rd to 8th reset), the larger sign.
* i_cup_ua, i_cdn_ua: each comparator's supply current over the same periods, the larger sign.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u iin_a=50n
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} {iin_a})
* supply meters: the one-shot's and each comparator's VDD on its own 0 V source
vm_os vdd vdd_os 0
vm_cup vdd vdd_cup 0
vm_cdn vdd vdd_cdn 0
xch vdd vdd_cup vdd_cdn vdd_os dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(xch.rst) v(xch.amp) v(vref) v(vdd) v(up) v(dn) v(iref) vm_os#branch vm_cup#branch vm_cdn#branch
.control
set worst_text = 0
set slow_text = 1e9
set ios_text = 0
set icup_text = 0
set icdn_text = 0
foreach sign 1 2
  if $sign = 2
    alterparam iin_a=-50n
    reset
  end
  tran 1n 12u uic
  let worst_ns = $worst_text
  let slow_mhz = $slow_text
  meas tran vdd_end find v(vdd) at=11.5u
  let th = vdd_end/2
  let dev = abs(v(xch.amp)-v(vref))
  foreach k 3 4 5 6 7 8
    meas tran t_r when v(xch.rst)=$&th rise=$k from=4u
    meas tran t_f when v(xch.rst)=$&th fall=1 from=$&t_r
    meas tran t_in when dev=2m fall=last from=$&t_r to=$&t_f
    meas tran dev_end find dev at=$&t_f
    if dev_end > 2m
      echo "Error: V_amp is outside VREF +- 2 mV when reset $k of run $sign ends"
    end
    let t_ns = 1e9*(t_in-t_r)
    if t_ns > worst_ns
      let worst_ns = t_ns
    end
  end
  meas tran t3 when v(xch.rst)=$&th rise=3 from=4u
  meas tran t8 when v(xch.rst)=$&th rise=8 from=4u
  let f = 5/(t8-t3)/1e6
  echo "rate of run $sign: $&f MHz"
  if f < slow_mhz
    let slow_mhz = f
  end
  meas tran ios avg i(vm_os) from=$&t3 to=$&t8
  meas tran icup avg i(vm_cup) from=$&t3 to=$&t8
  meas tran icdn avg i(vm_cdn) from=$&t3 to=$&t8
  meas tran viref avg v(iref) from=$&t3 to=$&t8
  let iref_ua = 1 + 1e6*(vdd_end - viref)/1e9
  let os_ua = 1e6*ios + iref_ua
  let cup_ua = 1e6*icup
  let cdn_ua = 1e6*icdn
  echo "supply of run $sign: one-shot and bias $&os_ua uA (I_REF $&iref_ua uA), comp_up $&cup_ua uA, comp_dn $&cdn_ua uA"
  let ios_max = $ios_text
  let icup_max = $icup_text
  let icdn_max = $icdn_text
  set ios_text = "$&ios_max"
  set icup_text = "$&icup_max"
  set icdn_text = "$&icdn_max"
  if os_ua > ios_max
    set ios_text = "$&os_ua"
  end
  if cup_ua > icup_max
    set icup_text = "$&cup_ua"
  end
  if cdn_ua > icdn_max
    set icdn_text = "$&cdn_ua"
  end
  set worst_text = "$&worst_ns"
  set slow_text = "$&slow_mhz"
end
let t_settle_ns = $worst_text
let f_mhz = $slow_text
let i_os_ua = $ios_text
let i_cup_ua = $icup_text
let i_cdn_ua = $icdn_text
print t_settle_ns f_mhz i_os_ua i_cup_ua i_cdn_ua
.endc
.end
