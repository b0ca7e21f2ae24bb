hokdet tr bench: one-shot T_r, RST fall, re-fire on a held comparator, power-on reset
* Rows: t_reset and the stretch row reset_time_stretch (t_r_ns), rst_fall (t_fall_ns), refire
* (n_fires), rstf_lag (rstf_lag_ns).
* hokdet_oneshot and hokdet_bias at the corner's supply, loaded as in the channel. The supply
* ramps from 0 in 1 us (with I_REF) so that the power-on reset, not an operating point, sets the
* latches; the power-on reset holds RST until the ramp is over and VDD is up (about 2.1 us at tt).
* Then, from 3 us: one CUP pulse (a comparator's high level, 40 ns, through 1 kOhm with 1 ns edges),
* one CDN pulse, and CUP held high for 1.6 us, in which the one-shot must fire again and again.
* Prints t_r_ns (RST width at VDD/2), t_fall_ns (RST 90 % to 10 %), n_fires (RST rising edges
* while CUP is held), rstf_lag_ns (RSTF at VDD/2 after RST's 10 % point), rstb_rise_ns (10-90 %),
* up_w_ns, dn_w_ns,
* t_por_us (RST's first fall at VDD/2), i_ua (one-shot and bias supply current at idle, I_REF in).
.include $ROOT/spice/hokdet_bias.spice
.include $ROOT/spice/hokdet_oneshot.spice

* ---- supplies: the one-shot on its own source so that its current is measured ----
vdd VDD 0 pwl(0 0 1u {vdd})
vos VDD VDDOS 0
vref VREF 0 pwl(0 0 1u 1.0)
* I_REF: 1 uA pushed into IREF from VDD, 1 GOhm in parallel (ramps with the supply); it hangs
* from the one-shot's measured supply, so i_ua holds one-shot and bias with I_REF
iref VDDOS IREF pwl(0 0 1u 1u)
rref VDDOS IREF 1G

xb VDD 0 IREF IBOTA IBCUP IBCDN IT hokdet_bias
* the other consumers' IB diodes (their pins as in the channel), on the main supply
xdota IBOTA IBOTA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xdcup IBCUP IBCUP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xdcdn IBCDN IBCDN VDD VDD sg13_hv_pmos w=2u l=2u ng=1

xos VDDOS 0 CUP CDN IT RST RSTB RSTF UP DN hokdet_oneshot

* ---- comparator outputs: 0/VDD levels through 1 kOhm, 1 ns edges ----
vcup CUPS 0 pwl(0 0 3u 0 3.001u {vdd} 3.041u {vdd} 3.042u 0 5u 0 5.001u {vdd} 6.6u {vdd} 6.601u 0)
rcup CUPS CUP 1k
vcdn CDNS 0 pwl(0 0 4u 0 4.001u {vdd} 4.041u {vdd} 4.042u 0)
rcdn CDNS CDN 1k

* ---- loads as in the channel ----
.include $ROOT/bench/inc/oneshot_loads.inc

.control
save v(RST) v(RSTB) v(RSTF) v(UP) v(DN) i(vos) i(vdd) v(VDD)
tran 0.2n 7u
meas tran vdd_v find v(VDD) at=6.9u
let vh = vdd_v/2
let v90 = 0.9*vdd_v
let v10 = 0.1*vdd_v
* power-on reset: RST must follow the supply up while the bias current is not yet valid
meas tran rst_early find v(RST) at=0.4u
meas tran vdd_early find v(VDD) at=0.4u
meas tran t_por when v(RST)=vh fall=1
* single CUP pulse at 2 us
meas tran tr_up when v(RST)=vh rise=1 td=2.9u
meas tran tr_dn when v(RST)=vh fall=1 td=2.9u
meas tran tf90 when v(RST)=v90 fall=1 td=2.9u
meas tran tf10 when v(RST)=v10 fall=1 td=2.9u
meas tran tff when v(RSTF)=vh fall=1 td=2.9u
meas tran tb10 when v(RSTB)=v10 rise=1 td=2.9u
meas tran tb90 when v(RSTB)=v90 rise=1 td=2.9u
meas tran tu_up when v(UP)=vh rise=1 td=2.9u
meas tran tu_dn when v(UP)=vh fall=1 td=2.9u
meas tran td_up when v(DN)=vh rise=1 td=3.9u
meas tran td_dn when v(DN)=vh fall=1 td=3.9u
* supply current at idle, 4.5-4.9 us: one-shot plus I_REF (the bias' only supply current)
meas tran i_os avg i(vos) from=4.5u to=4.9u
if rst_early < 0.8*vdd_early
  echo "tr: RST not held high by the power-on reset"
  quit 1
end
let t_r_ns = (tr_dn - tr_up)*1e9
let t_fall_ns = (tf10 - tf90)*1e9
let rstf_lag_ns = (tff - tf10)*1e9
let rstb_rise_ns = (tb90 - tb10)*1e9
let up_w_ns = (tu_dn - tu_up)*1e9
let dn_w_ns = (td_dn - td_up)*1e9
let t_por_us = t_por*1e6
let i_ua = i_os*1e6
* fires while CUP is held high from 5.0 to 6.6 us: RST rising edges at VDD/2
let hi = v(RST) gt vh
let n = length(hi)
let d = hi[1,n-1] - hi[0,n-2]
let tt = time[1,n-1]
let e = (d gt 0.5) and (tt gt 4.99u) and (tt lt 6.6u)
let n_fires = mean(e)*length(e)
echo "t_r_ns = $&t_r_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "rstf_lag_ns = $&rstf_lag_ns"
echo "rstb_rise_ns = $&rstb_rise_ns"
echo "up_w_ns = $&up_w_ns"
echo "dn_w_ns = $&dn_w_ns"
echo "t_por_us = $&t_por_us"
echo "n_fires = $&n_fires"
echo "i_ua = $&i_ua"
.endc
.end
