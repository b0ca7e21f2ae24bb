overload: pulses resume after an overload (review DR1)
* Row: overload_recovery (pulses_after).
* +-20 uA for 5 us (far past the 0.2 V that I x R_on allows) and then +-1 nA of the same sign: the
* pulses counted in the 50 us after the overload ends. +20 uA fires DN, -20 uA fires UP.
* A pulse counts where its rising edge falls after the overload. pulses_after is the sign with fewer. At 1 nA the period is about 20 us, so 2 or 3 are expected.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param t_on=4u t_off=9u i_over=20u i_after=1n
iin 0 sum pwl(0 0 {t_on} 0 {t_on+10n} {i_over} {t_off} {i_over} {t_off+10n} {i_after})
xch vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(vdd)
.control
set fewest_text = 1e9
foreach run 1 2
  if $run = 2
    alterparam i_over=-20u
    alterparam i_after=-1n
    reset
  end
  tran 20n 59u uic
  let fewest = $fewest_text
  meas tran vdd_end find v(vdd) at=58u
  let th = vdd_end/2
  if $run = 1
    let hi = v(dn) gt th
  else
    let hi = v(up) gt th
  end
  let n = length(hi)
  let after = time[1,n-1] gt 9u
  let rises = ((hi[1,n-1] - hi[0,n-2]) gt 0.5)*after
  let count = mean(rises)*(n-1)
  echo "run $run: $&count pulses after the overload"
  if count < fewest
    let fewest = count
  end
  set fewest_text = "$&fewest"
end
let pulses_after = $fewest_text
print pulses_after
.endc
.end
