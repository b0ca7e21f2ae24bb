pedestal: V_amp's step across a reset with no input current (review DR3)
* Row: pedestal (ped_abs_mv), at VDD 3.0 and 3.6 V.
* The core with the 1 pF detector and the clamp on SUM, AMP joined to FB as in the channel, both real
* comparators on AMP, biased by hokdet_bias from I_REF; no input current. The reset lines come from the real
* hokdet_oneshot, fired by CUP (at 5 us) and then CDN (at 6.5 us), each a comparator-like 40 ns high
* level through 1 kOhm with 1 ns edges. The supply ramps in 1 us from every node at 0 V (uic; the
* reference capacitors start at their levels), so the power-on reset sets the latches.
* Definition: ped = V_amp 300 ns after RSTF has fallen, less V_amp 10 ns before RST begins to fall
* (its 99 % point): the settled level in reset, before the main gate's own charge moves it.
* This is the step that the charge per pulse feels: after each reset V_amp starts its ramp from the
* post-reset level, so q1n's charge error is C2 x ped beyond the OTA offset, which has its own row
* (ota_offset) and is present both before and after. ped_abs_mv is the larger magnitude of the two
* fired resets.
.include $ROOT/spice/hokdet_core.spice
.include $ROOT/spice/hokdet_comp.spice
.include $ROOT/spice/hokdet_oneshot.spice
.include $ROOT/spice/hokdet_bias.spice
.include $ROOT/spice/hokdet_clamp.spice
vvdd vdd 0 pwl(0 0 1u {vdd})
* references as bench DAC outputs, 1 kOhm with 10 nF, present from the start (their RC is 10 us)
vref_s vref_s 0 1.0
rref vref_s vref 1k
cref vref 0 10n ic=1.0
vvh_s vh_s 0 1.2
rvh vh_s vh 1k
cvh vh 0 10n ic=1.2
vvl_s vl_s 0 0.8
rvl vl_s vl 1k
cvl vl 0 10n ic=0.8
* I_REF: 1 uA with 1 GOhm in parallel
iiref vdd iref pwl(0 0 1u 1u)
riref vdd iref 1G
* detector: the collecting electrode, 1 pF, no current
cdet sum 0 1p
xbias vdd 0 iref ib_ota ib_cup ib_cdn it hokdet_bias
xcore vdd 0 vref sum amp amp rst rstb rstf ib_ota hokdet_core
* the clamp on SUM, as the channel joins it
xclamp sum vref vdd 0 hokdet_clamp
xcup vdd 0 amp vh cup_c ib_cup hokdet_comp
xcdn vdd 0 vl amp cdn_c ib_cdn hokdet_comp
xos vdd 0 cup cdn it rst rstb rstf up dn hokdet_oneshot
* the comparators' own outputs here load only themselves; the one-shot is fired from the bench
vcup cup_s 0 pwl(0 0 5u 0 5.001u {vdd} 5.041u {vdd} 5.042u 0)
rcup cup_s cup 1k
vcdn cdn_s 0 pwl(0 0 6.5u 0 6.501u {vdd} 6.541u {vdd} 6.542u 0)
rcdn cdn_s cdn 1k
* UP and DN: a level shifter's and an OR gate's inputs, as an estimate of 5 fF each
xcu up 0 cparasitic c=5f
xcd dn 0 cparasitic c=5f
.save v(amp) v(sum) v(vref) v(rst) v(rstf) v(vdd)
.control
* 7.4 us: the later reset's last measure (300 ns after RSTF falls) came at 7.14 us at the latest over
* the 88 runs of the clean .ci/run of commit 29afe5c
tran 0.5n 7.4u uic
meas tran vdd_end find v(vdd) at=4.9u
let v99 = 0.99*vdd_end
let vhalf = 0.5*vdd_end
set worst_text = 0
foreach t_fire 4.99u 6.49u
  let worst = $worst_text
  meas tran t_a when v(rst)=$&v99 fall=1 from=$t_fire
  meas tran t_f when v(rstf)=$&vhalf fall=1 from=$&t_a
  let t_ref = t_a - 10n
  meas tran va find v(amp) at=$&t_ref
  let t_b = t_f + 300n
  meas tran vb find v(amp) at=$&t_b
  let p = 1000*(vb - va)
  echo "reset fired at $t_fire: pedestal $&p mV"
  if abs(p) > worst
    let worst = abs(p)
  end
  set worst_text = "$&worst"
end
let ped_abs_mv = $worst_text
print ped_abs_mv
.endc
.end
