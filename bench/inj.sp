inj: self-test packets of both signs into the core, step of V_amp per packet
* Rows: inj_step, inj_step_mc (step_mv in 100.5 to 103.5 mV: the sign farther from 102 mV).
* The core with AMP joined to FB as in the channel, the 1 pF detector on SUM, the bias from
* hokdet_bias. Start-up as the channel's: the reset closed at the operating point (RST = RSTF = VDD,
* RSTB = 0, the OTA in unity feedback through the reset gates, so SUM and AMP have a DC path), then
* opened 0.2 us in with the one-shot's edges (RST falls in 100 ns, RSTF falls and RSTB rises 20 ns
* after it, in 2 ns, each line through 1 kOhm); the first packet comes 0.68 us after RSTF has fallen.
* No DC path on SUM while the packets are counted, as in the channel (no bench element on the core):
* V_amp held within 2 uV from 0.5 to 0.98 us at tt (run inj2-diag-tt, 23 December), so the reset's
* opening is settled before the first packet's reference point.
* STB and POL come from bench 1.2 V sources (1 ns edges, 50 Ohm) through hokdet_lsup each, as from
* the sequencer. Four packets, signs + - + - (POL = 1 draws charge out of SUM: V_amp rises), so
* V_amp stays between VREF and VREF + 0.1 V, then a fifth (-). Each step is V_amp 1.3 us after STB rises (0.5 us after
* it falls: s2 open, the charge of its opening counted) less V_amp 20 ns before it rises.
* q_fc: the charge that each packet moves through SUM's injector pin, from a bench current meter
* (a 0 V source whose current a CCCS integrates on a 1 pF bench capacitor), the same sign as step_mv.
* A packet reaches SUM in two parts (review R9): rise_up_mv, rise_dn_mv are V_amp's signed change from
* 20 ns before STB rises to 20 ns before it falls, fall_up_mv, fall_dn_mv from there to 0.5 us after
* it falls (up: POL = 1, dn: POL = 0; the mean of the two packets of each sign). Their sum is the step.
* A fifth packet (POL = 0) has POL raised while STB is high (review R13): pol_move_mv is the magnitude
* of V_amp's change over the 0.3 us around that edge, and step5_mv the fifth packet's step, which keeps the latched sign.
.include $ROOT/spice/hokdet_core.spice
.include $ROOT/spice/hokdet_injector.spice
.include $ROOT/spice/hokdet_lsup.spice
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* references as bench DAC outputs: 1 kOhm with 10 nF
vref_s vref_s 0 1.0
rref vref_s vref 1k
cref vref 0 10n
* bias: 2 uA sunk from the OTA's IB, as hokdet_bias does
* bias: hokdet_bias from I_REF (1 uA with 1 GOhm in parallel); its other outputs held by their
* consumers' diode devices, as in the channel
.include $ROOT/spice/hokdet_bias.spice
iiref vdd iref 1u
riref vdd iref 1G
xbias vdd 0 iref ib ib_cup ib_cdn it hokdet_bias
xd_cup ib_cup ib_cup vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xd_cdn ib_cdn ib_cdn vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xd_it it it vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* reset lines through the one-shot's driver impedance (about 1 kOhm): closed at the operating point,
* opened as the one-shot opens it (RST falls in 100 ns; RSTF and RSTB switch 20 ns after, in 2 ns)
vrst rst_s 0 pwl(0 {vdd} 0.2u {vdd} 0.3u 0)
rrst rst_s rst 1k
vrstb rstb_s 0 pwl(0 0 0.32u 0 0.322u {vdd})
rrstb rstb_s rstb 1k
vrstf rstf_s 0 pwl(0 {vdd} 0.32u {vdd} 0.322u 0)
rrstf rstf_s rstf 1k
* detector: 1 pF
cdet sum 0 1p
xcore vdd 0 vref sum amp amp rst rstb rstf ib hokdet_core
* ---- the injector, its SUM pin through the charge meter
vqm sum sum_inj 0
fqm 0 qm vqm 1
cqm qm 0 1p
rqm qm 0 1e12
xinj vdd 0 vref sum_inj stb pol hokdet_injector
* ---- 1.2 V logic from the bench through the up-shifters: STB every 1.6 us, 0.8 us high
vstb stb_s 0 pulse(0 {dvdd} 1u 1n 1n 0.8u 1.6u)
rstb stb_s stb_lv 50
xlss stb_lv stb vdd dvdd 0 hokdet_lsup
* POL: 1 for packets 1 and 3, 0 for 2 and 4, changed 0.4 us before each STB rise; raised 0.4 us into
* packet 5 (POL = 0), while STB is high
vpol pol_s 0 pwl(0 {dvdd} 2.2u {dvdd} 2.201u 0 3.8u 0 3.801u {dvdd} 5.4u {dvdd} 5.401u 0 7.8u 0
+ 7.801u {dvdd})
rpol pol_s pol_lv 50
xlsp pol_lv pol vdd dvdd 0 hokdet_lsup
.control
save v(amp) v(qm) v(stb) v(pol)
tran 1n 8.8u
meas tran a1 find v(amp) at=0.98u
meas tran b1 find v(amp) at=2.3u
meas tran a2 find v(amp) at=2.58u
meas tran b2 find v(amp) at=3.9u
meas tran a3 find v(amp) at=4.18u
meas tran b3 find v(amp) at=5.5u
meas tran a4 find v(amp) at=5.78u
meas tran b4 find v(amp) at=7.1u
meas tran m1 find v(amp) at=1.78u
meas tran m2 find v(amp) at=3.38u
meas tran m3 find v(amp) at=4.98u
meas tran m4 find v(amp) at=6.58u
meas tran a5 find v(amp) at=7.38u
meas tran p5a find v(amp) at=7.65u
meas tran p5b find v(amp) at=7.95u
meas tran b5 find v(amp) at=8.7u
meas tran qa1 find v(qm) at=0.98u
meas tran qb1 find v(qm) at=2.3u
meas tran qa2 find v(qm) at=2.58u
meas tran qb2 find v(qm) at=3.9u
meas tran qa3 find v(qm) at=4.18u
meas tran qb3 find v(qm) at=5.5u
meas tran qa4 find v(qm) at=5.78u
meas tran qb4 find v(qm) at=7.1u
* steps in mV, + sign: V_amp rises (POL = 1); - sign: V_amp falls, shown as a magnitude
let step_pos_mv = 500*((b1 - a1) + (b3 - a3))
let step_neg_mv = -500*((b2 - a2) + (b4 - a4))
* charge through the injector's pin, fC (1 pF meter: 1 mV is 1 fC); + sign draws charge out of SUM
let q_pos_fc = 500*((qb1 - qa1) + (qb3 - qa3))
let q_neg_fc = -500*((qb2 - qa2) + (qb4 - qa4))
if abs(step_pos_mv - 102) >= abs(step_neg_mv - 102)
  let step_mv = step_pos_mv
  let q_fc = q_pos_fc
else
  let step_mv = step_neg_mv
  let q_fc = q_neg_fc
end
let vamp0_mv = 1000*(a1 - 1.0)
print step_pos_mv step_neg_mv q_pos_fc q_neg_fc vamp0_mv step_mv q_fc
* the two parts of a packet, signed V_amp changes in mV
let rise_up_mv = 500*((m1 - a1) + (m3 - a3))
let fall_up_mv = 500*((b1 - m1) + (b3 - m3))
let rise_dn_mv = 500*((m2 - a2) + (m4 - a4))
let fall_dn_mv = 500*((b2 - m2) + (b4 - m4))
print rise_up_mv fall_up_mv rise_dn_mv fall_dn_mv
* POL changed while STB is high: V_amp's change across that edge, and the fifth packet's signed step
let pol_move_mv = 1000*abs(p5b - p5a)
let step5_mv = 1000*(b5 - a5)
print pol_move_mv step5_mv
.endc
.end
