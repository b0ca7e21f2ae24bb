overload: only right-sign pulses during and after an overload, the 1 nA period back, VREF held (R6, R10, DR1)
* Rows: overload_wrong (wrong_pulses), overload_recovery (pulses_after), overload_period
* (period_err_pct); vref_mv (review R10).
* One transient of the whole channel, eight segments after the power-up: I_over into SUM for t_over,
* then 1 nA of the same sign until the next segment:
*   1  +20 uA  1 us at 4 us,   +1 nA to 95 us     5  -20 uA  1 us at 363 us, -1 nA to 454 us
*   2  +5 uA   1 us at 95 us,  +1 nA to 166 us    6  -5 uA   1 us at 454 us, -1 nA to 525 us
*   3  +40 uA  5 us at 166 us, +1 nA to 261 us    7  -40 uA  5 us at 525 us, -1 nA to 620 us
*   4  +100 uA 2 us at 261 us, +1 nA to 353 us    8  -100 uA 2 us at 620 us, -1 nA to 712 us
* At the change of sign, -1 nA runs for 10 us (353 to 363 us) before segment 5: AMP then ramps away
* from VL. Without it, at ff_hot a DN pulse was due at the change with AMP 7 mV above VL's trip, and
* the -20 uA step's first nanoseconds (AMP follows SUM down through C2 before the OTA answers) fired
* it inside segment 5's window (design failures).
* +I fires DN, -I fires UP. 20 uA is the project's overload current, past what the OTA sinks (about
* 16 uA) or sources (8 uA) through the closed reset gate; 5 uA is one that it still holds; 40 uA for
* 5 us and 100 uA for 2 us are the architecture's overloads that VREF must not see (review R10): SUM
* stops on the clamp (hokdet_clamp) near 0.2 V for -I and near 1.45 V for +I. 1 us is three resets
* at the overload's rate: the wrong-sign fault of review R6 shows from the second on.
* A segment's 1 nA part lasts 90 us (1, 3, 4, 5, 7, 8) or 70 us (2, 6): the first pulse after an
* overload may come up to about two periods late (charge left on SUM by the reset that the
* overload's end cuts short moves V_amp by up to a threshold's distance), then two periods (1, 5,
* and 3, 4, 7, 8 with the margin of the larger overload) or one (2, 6) at up to 21.7 fC a pulse.
* wrong_pulses: rising edges of the other sign's output from the overload's start to the segment's
*   end; the most over the segments.
* pulses_after: rising edges of the right sign's output in the 50 us after the overload ends; the
*   fewest over the segments.
* period_err_pct: the first whole 1 nA period after the overload, p1 to p2 (p1 the first right-sign
*   pulse rising after the overload has ended), against the steady 1 nA period of that sign, p2 to
*   p3 of segment 1 or 5; |error| in %, the largest over the segments.
* vref_mv: VREF's largest excursion, |VREF - VREF at the segment's start|, from the overload's start
*   to the segment's end, in mV; the largest over the segments (a global line in an array, review R10).
* part (default 0) runs both signs in one transient; part = 1 runs segments 1-4 alone (to 353 us) and
* part = 2 segments 5-8 alone, moved 349 us earlier (-1 nA from 4 us, segment 5 at 14 us, to 363 us),
* so that the two signs can run side by side (about 24 minutes for both in one run at tt).
* Every pulse time is a measure bounded by its segment: a missing pulse fails its measure and stops
* the run before anything is printed.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/inc/idle_test.inc
.param te=10n i20=20u i5=5u i40=40u i100=100u i1=1n part=0
.param ep={part<2 ? 1 : 0} en={part==1 ? 0 : 1} tn={part==2 ? -349u : 0}
.param t_sim={part==1 ? 353u : (part==2 ? 363u : 712u)}
.csparam part_c={part}
.csparam tn_c={tn}
.csparam t_sim_c={t_sim}
* the segments of +I (ep) and of -I (en, moved by tn)
iinp 0 sum pwl(0 0 4u 0 {4u+te} {ep*i20} 5u {ep*i20} {5u+te} {ep*i1}
+ 95u {ep*i1} {95u+te} {ep*i5} 96u {ep*i5} {96u+te} {ep*i1}
+ 166u {ep*i1} {166u+te} {ep*i40} 171u {ep*i40} {171u+te} {ep*i1}
+ 261u {ep*i1} {261u+te} {ep*i100} 263u {ep*i100} {263u+te} {ep*i1}
+ 353u {ep*i1} {353u+te} 0)
iinn 0 sum pwl(0 0 {tn+353u} 0 {tn+353u+te} {-en*i1}
+ {tn+363u} {-en*i1} {tn+363u+te} {-en*i20} {tn+364u} {-en*i20} {tn+364u+te} {-en*i1}
+ {tn+454u} {-en*i1} {tn+454u+te} {-en*i5} {tn+455u} {-en*i5} {tn+455u+te} {-en*i1}
+ {tn+525u} {-en*i1} {tn+525u+te} {-en*i40} {tn+530u} {-en*i40} {tn+530u+te} {-en*i1}
+ {tn+620u} {-en*i1} {tn+620u+te} {-en*i100} {tn+622u} {-en*i100} {tn+622u+te} {-en*i1})
xch vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(vdd) v(vref)
.control
tran 20n $&t_sim_c uic
let t_vdd = t_sim_c - 12u
meas tran vdd_end find v(vdd) at=$&t_vdd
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
let vref_max = 0
if part_c = 1
  set segs = ( 1 2 3 4 )
else
  if part_c = 2
    set segs = ( 5 6 7 8 )
  else
    set segs = ( 1 2 3 4 5 6 7 8 )
  end
end
foreach seg $segs
  * pos = 1 for the segments of +I (DN is the right sign)
  if $seg = 1
    let t_on = 4u
    let t_stop = 95u
    let t_over = 1u
    let pos = 1
  end
  if $seg = 2
    let t_on = 95u
    let t_stop = 166u
    let t_over = 1u
    let pos = 1
  end
  if $seg = 3
    let t_on = 166u
    let t_stop = 261u
    let t_over = 5u
    let pos = 1
  end
  if $seg = 4
    let t_on = 261u
    let t_stop = 353u
    let t_over = 2u
    let pos = 1
  end
  if $seg = 5
    let t_on = 363u + tn_c
    let t_stop = 454u + tn_c
    let t_over = 1u
    let pos = 0
  end
  if $seg = 6
    let t_on = 454u + tn_c
    let t_stop = 525u + tn_c
    let t_over = 1u
    let pos = 0
  end
  if $seg = 7
    let t_on = 525u + tn_c
    let t_stop = 620u + tn_c
    let t_over = 5u
    let pos = 0
  end
  if $seg = 8
    let t_on = 620u + tn_c
    let t_stop = 712u + tn_c
    let t_over = 2u
    let pos = 0
  end
  let t_end = t_on + t_over + 10n
  * VREF's excursion from its level at the segment's start
  meas tran vref_on find v(vref) at=$&t_on
  let dvref = abs(v(vref) - vref_on)
  meas tran dvref_seg max dvref from=$&t_on to=$&t_stop
  let dvref_mv = dvref_seg*1e3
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
  * the steady period of the sign, from segments 1 and 5 (a pulse stays high about 200 ns, so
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
  if $seg = 5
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
  echo "segment $seg: $&n_wrong wrong-sign pulses, $&n_after right-sign pulses in 50 us after, first pulse $&p1_us us after the overload, first period $&t_first s against $&t_ref s ($&err %), VREF moved $&dvref_mv mV"
  if n_wrong > wrong_max
    let wrong_max = n_wrong
  end
  if n_after < after_min
    let after_min = n_after
  end
  if err > err_max
    let err_max = err
  end
  if dvref_mv > vref_max
    let vref_max = dvref_mv
  end
end
let wrong_pulses = wrong_max
let pulses_after = after_min
let period_err_pct = err_max
let vref_mv = vref_max
print wrong_pulses pulses_after period_err_pct vref_mv
.endc
.end
