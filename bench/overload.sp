overload: only right-sign pulses during and after an overload, and the 1 nA period back (R6, DR1)
* Rows: overload_wrong (wrong_pulses), overload_recovery (pulses_after), overload_period
* (period_err_pct).
* One transient of the whole channel, six segments after the power-up: I_over for 1 us into SUM,
* then 1 nA of the same sign until the next segment:
*   1  +20 uA at 4 us, +1 nA to 95 us      4  -20 uA at 267 us, -1 nA to 358 us
*   2  +5 uA at 95 us, +1 nA to 166 us     5  -5 uA at 358 us, -1 nA to 429 us
*   3  +40 uA at 166 us, +1 nA to 257 us   6  -40 uA at 429 us, -1 nA to 520 us
* At the change of sign, -1 nA runs for 10 us (257 to 267 us) before segment 4: AMP then ramps away
* from VL. Without it, at ff_hot a DN pulse was due at 257.0 us from the +1 nA, with AMP 7 mV above
* VL's trip, and the -20 uA step's first nanoseconds (AMP follows SUM down through C2 before the OTA
* answers) fired it at 257.008 us, inside segment 4's window (design failures).
* +I fires DN, -I fires UP. 20 uA is the project's overload current, past what the OTA sinks (about
* 16 uA) or sources (8 uA) through the closed reset gate; 5 uA is one that it still holds; 40 uA
* pulls SUM onto the clamp (hokdet_clamp) for -I. 1 us is three resets at the overload's rate: the
* wrong-sign fault of review R6 shows from the second on.
* A segment's 1 nA part lasts 90 us (1, 3, 4, 6) or 70 us (2, 5): the first pulse after an overload
* may come up to about two periods late (charge left on SUM by the reset that the overload's end
* cuts short moves V_amp by up to a threshold's distance), then two periods (1, 4, and 3, 6 with the
* margin of the larger overload) or one (2, 5) at up to 21.7 fC a pulse.
* wrong_pulses: rising edges of the other sign's output from the overload's start to the segment's
*   end; the most over the segments.
* pulses_after: rising edges of the right sign's output in the 50 us after the overload ends; the
*   fewest over the segments.
* period_err_pct: the first whole 1 nA period after the overload, p1 to p2 (p1 the first right-sign
*   pulse rising after the overload has ended), against the steady 1 nA period of that sign, p2 to
*   p3 of segment 1 or 4; |error| in %, the largest over the segments.
* Every pulse time is a measure bounded by its segment: a missing pulse fails its measure and stops
* the run before anything is printed.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param te=10n ip20=20u ip5=5u ip40=40u in20=-20u in5=-5u in40=-40u i1=1n
iin 0 sum pwl(0 0 4u 0 {4u+te} {ip20} 5u {ip20} {5u+te} {i1}
+ 95u {i1} {95u+te} {ip5} 96u {ip5} {96u+te} {i1}
+ 166u {i1} {166u+te} {ip40} 167u {ip40} {167u+te} {i1}
+ 257u {i1} {257u+te} {-i1}
+ 267u {-i1} {267u+te} {in20} 268u {in20} {268u+te} {-i1}
+ 358u {-i1} {358u+te} {in5} 359u {in5} {359u+te} {-i1}
+ 429u {-i1} {429u+te} {in40} 430u {in40} {430u+te} {-i1})
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(vdd)
.control
tran 20n 520u uic
meas tran vdd_end find v(vdd) at=510u
let th = vdd_end/2
let n = length(time)
let tt = time[1,n-1]
let hu = v(up) gt th
let hd = v(dn) gt th
let eu = (hu[1,n-1] - hu[0,n-2]) gt 0.5
let ed = (hd[1,n-1] - hd[0,n-2]) gt 0.5
let wrong_max = 0
let after_min = 1e9
let err_max = 0
foreach seg 1 2 3 4 5 6
  * pos = 1 for the segments of +I (DN is the right sign)
  if $seg = 1
    let t_on = 4u
    let t_stop = 95u
    let pos = 1
  end
  if $seg = 2
    let t_on = 95u
    let t_stop = 166u
    let pos = 1
  end
  if $seg = 3
    let t_on = 166u
    let t_stop = 257u
    let pos = 1
  end
  if $seg = 4
    let t_on = 267u
    let t_stop = 358u
    let pos = 0
  end
  if $seg = 5
    let t_on = 358u
    let t_stop = 429u
    let pos = 0
  end
  if $seg = 6
    let t_on = 429u
    let t_stop = 520u
    let pos = 0
  end
  let t_end = t_on + 1u + 10n
  let inseg = (tt gt t_on)*(tt lt t_stop)
  let in50 = (tt gt t_end)*(tt lt (t_end + 50u))
  * a measure that finds no pulse leaves its sentinel, and the run stops below
  let p1 = -1
  let p2 = -1
  let p3 = -1
  if pos = 1
    let n_wrong = mean(eu*inseg)*(n-1)
    let n_after = mean(ed*in50)*(n-1)
    meas tran p1 when v(dn)=$&th rise=1 from=$&t_end to=$&t_stop
    if p1 < 0
      echo "Error: segment $seg has no pulse after the overload"
      quit 1
    end
    let p1s = p1 + 50n
    meas tran p2 when v(dn)=$&th rise=1 from=$&p1s to=$&t_stop
  else
    let n_wrong = mean(ed*inseg)*(n-1)
    let n_after = mean(eu*in50)*(n-1)
    meas tran p1 when v(up)=$&th rise=1 from=$&t_end to=$&t_stop
    if p1 < 0
      echo "Error: segment $seg has no pulse after the overload"
      quit 1
    end
    let p1s = p1 + 50n
    meas tran p2 when v(up)=$&th rise=1 from=$&p1s to=$&t_stop
  end
  if p2 < 0
    echo "Error: segment $seg has no first whole period after the overload"
    quit 1
  end
  let t_first = p2 - p1
  * the steady period of the sign, from segments 1 and 4 (a pulse stays high about 200 ns, so
  * 50 ns after a pulse's edge the next rising edge is the next pulse)
  if $seg = 1
    let p2s = p2 + 50n
    meas tran p3 when v(dn)=$&th rise=1 from=$&p2s to=$&t_stop
    if p3 < 0
      echo "Error: segment $seg has no second period after the overload"
      quit 1
    end
    let t_ref_dn = p3 - p2
  end
  if $seg = 4
    let p2s = p2 + 50n
    meas tran p3 when v(up)=$&th rise=1 from=$&p2s to=$&t_stop
    if p3 < 0
      echo "Error: segment $seg has no second period after the overload"
      quit 1
    end
    let t_ref_up = p3 - p2
  end
  if pos = 1
    let t_ref = t_ref_dn
  else
    let t_ref = t_ref_up
  end
  let err = 100*abs(t_first - t_ref)/t_ref
  let p1_us = 1e6*(p1 - t_end)
  echo "segment $seg: $&n_wrong wrong-sign pulses, $&n_after right-sign pulses in 50 us after, first pulse $&p1_us us after the overload, first period $&t_first s against $&t_ref s ($&err %)"
  if n_wrong > wrong_max
    let wrong_max = n_wrong
  end
  if n_after < after_min
    let after_min = n_after
  end
  if err > err_max
    let err_max = err
  end
end
let wrong_pulses = wrong_max
let pulses_after = after_min
let period_err_pct = err_max
print wrong_pulses pulses_after period_err_pct
.endc
.end
