hokdet por bench: the power-on reset's level threshold on a slow supply dip
* hokdet_oneshot and hokdet_bias, loaded as in the channel (as in bench tr). The supply and I_REF
* ramp from 0 in 10 us to the corner's supply (an operating point at 3.6 V with gmin 1e-15 did not
* converge at tt), the reset releases, and from 20 us the supply falls to 1.5 V in 42 us (0.036 to
* 0.05 V/us), stays there 5 us and rises back in 42 us: at most a quarter of the ramp sense's
* 0.2 V/us, so on the way up the level detector alone sets the release (its 0.12 us delay adds
* about 6 mV). RST must be low at the corner's supply before and after the dip.
* Prints vdet_fall_v (VDD where RST rises through VDD/2 on the way down: the reset is forced),
* vdet_rise_v (VDD where RST falls through VDD/2 on the way up: the reset is released) and
* i_ua (one-shot and bias supply current at the corner's supply before the dip, I_REF in).
.include $ROOT/spice/hokdet_bias.spice
.include $ROOT/spice/hokdet_oneshot.spice

* ---- supplies: the one-shot on its own source so that its current is measured ----
vdd VDD 0 pwl(0 0 10u {vdd} 20u {vdd} 62u 1.5 67u 1.5 109u {vdd} 115u {vdd})
vos VDD VDDOS 0
* I_REF: 1 uA pushed into IREF from VDD, 1 GOhm in parallel, as in bench tr
iref VDDOS IREF pwl(0 0 10u 1u)
rref VDDOS IREF 1G

xb VDD 0 IREF IBOTA IBCUP IBCDN IT hokdet_bias
* the other consumers' IB diodes (their pins as in the channel), on the main supply
xdota IBOTA IBOTA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xdcup IBCUP IBCUP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xdcdn IBCDN IBCDN VDD VDD sg13_hv_pmos w=2u l=2u ng=1

xos VDDOS 0 CUP CDN IT RST RSTB RSTF UP DN hokdet_oneshot

* ---- comparator outputs held low through 1 kOhm (no input in this bench) ----
rcup CUP 0 1k
rcdn CDN 0 1k

* ---- loads as in the channel ----
.include $ROOT/bench/inc/oneshot_loads.inc

.control
save v(RST) v(VDD) i(vos) v(xos.por) v(xos.e) v(xos.bv)
tran 10n 115u
meas tran i_os avg i(vos) from=18u to=19.5u
meas tran rst_top find v(RST) at=19.5u
meas tran vdd_top find v(VDD) at=19.5u
if rst_top > 0.5*vdd_top
  echo "por: RST is high at the corner's supply before the dip"
  quit 1
end
let rh = v(RST) - 0.5*v(VDD)
meas tran t_set when rh=0 rise=1 td=20u
meas tran vdet_fall_v find v(VDD) at=t_set
meas tran t_rel when rh=0 fall=1 td=67u
meas tran vdet_rise_v find v(VDD) at=t_rel
meas tran rst_end find v(RST) at=114u
if rst_end > 0.5*vdd_top
  echo "por: RST is still high at the corner's supply after the dip"
  quit 1
end
let i_ua = i_os*1e6
echo "vdet_fall_v = $&vdet_fall_v"
echo "vdet_rise_v = $&vdet_rise_v"
echo "i_ua = $&i_ua"
.endc
.end
