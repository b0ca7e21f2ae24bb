seq_smoke: the co-simulated sequencer driving the injector through hokdet_lsup
* The sequencer (rtl/hokdet_seq.sv compiled with N = 4 and pass band [2, 2]: rtl/build.sh) runs by
* d_cosim (bench/seq_cosim.inc). Two tests: the first with POL_IN = 1, the second with POL_IN = 0.
* STB_LV and POL_LV (kit buffers on DVDD) go through hokdet_lsup to hokdet_injector; SUM is held at
* VREF by a 0 V bench source, whose current a CCCS integrates on a 1 pF bench capacitor (1 mV per fC):
* the charge that each test's packets move through SUM.
* UPDN_LV comes from a bench pulse (0/DVDD, 1 ns edges, through 1 kOhm, about hokdet_lsdn's output):
* three pulses in the first test, two in the second.
* Prints: n_packets (stb rises at the injector, both tests), q_pos_fc and q_neg_fc (charge per packet
* of each sign, positive drawn out of SUM for POL = 1, put in for POL = 0), count1 and pass1 at the
* end of the first test, count and pass at the end of the second.
.include $ROOT/spice/hokdet_injector.spice
.include $ROOT/spice/hokdet_lsup.spice
.model seq_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hokdet_seq_n4.vvp"]
.include $ROOT/bench/seq_cosim.inc
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* VREF as the bench DAC output: 1 kOhm with 10 nF
vref_s vref_s 0 1.0
rref vref_s vref 1k
cref vref 0 10n
* ---- the sequencer's bench inputs
vclk clk_s 0 pulse(0 {dvdd} 25n 1n 1n 49n 100n)
rclk clk_s CLK 50
vrstn rstn_s 0 pwl(0 0 200n 0 201n {dvdd})
rrstn rstn_s RSTN 50
* start: a 200 ns pulse at 0.5 us (first test) and at 8.0 us (second test)
vstart start_s 0 pwl(0 0 500n 0 501n {dvdd} 700n {dvdd} 701n 0 8u 0 8.001u {dvdd} 8.2u {dvdd} 8.201u 0)
rstart start_s START 50
* POL_IN: 1 for the first test, 0 from 7.6 us
vpolin polin_s 0 pwl(0 {dvdd} 7.6u {dvdd} 7.601u 0)
rpolin polin_s POL_IN 50
* UPDN_LV: 250 ns pulses (as T_r) at 2.0, 3.6, 5.2 us (first test) and 9.6, 11.2 us (second)
vud ud_s 0 pwl(0 0 2u 0 2.001u {dvdd} 2.25u {dvdd} 2.251u 0
+ 3.6u 0 3.601u {dvdd} 3.85u {dvdd} 3.851u 0 5.2u 0 5.201u {dvdd} 5.45u {dvdd} 5.451u 0
+ 9.6u 0 9.601u {dvdd} 9.85u {dvdd} 9.851u 0 11.2u 0 11.201u {dvdd} 11.45u {dvdd} 11.451u 0)
rud ud_s UPDN_LV 1k
* ---- the test path
xlss STB_LV stb vdd dvdd 0 hokdet_lsup
xlsp POL_LV pol vdd dvdd 0 hokdet_lsup
vsum sum vref 0
fqm 0 qm vsum 1
cqm qm 0 1p
rqm qm 0 1e12
xinj vdd 0 vref sum stb pol hokdet_injector
.control
save v(vdd) v(stb) v(qm) v(seq_done) v(seq_pass) v(seq_c0) v(seq_c1) v(seq_c2) v(seq_c3) v(seq_c4) v(seq_c5) v(seq_c6) v(seq_c7)
tran 1n 15.6u
* packets: rising crossings of half of VDD at the injector's STB
let half = v(vdd)[0]/2
let hi = v(stb) gt half
let np = length(hi)
let now = hi[1,np-1]
let before = hi[0,np-2]
let edges = now*(1 - before)
let n_packets = mean(edges)*length(edges)
* charge per test, 1 pF meter (1 V per pC); the first test draws charge out of SUM
meas tran qa find v(qm) at=0.45u
meas tran qb find v(qm) at=7.9u
meas tran qc find v(qm) at=15.5u
let q_pos_fc = -(qb - qa)*1e3/4
let q_neg_fc = (qc - qb)*1e3/4
meas tran k0a find v(seq_c0) at=7.9u
meas tran k1a find v(seq_c1) at=7.9u
meas tran k2a find v(seq_c2) at=7.9u
meas tran k3a find v(seq_c3) at=7.9u
meas tran k4a find v(seq_c4) at=7.9u
meas tran k5a find v(seq_c5) at=7.9u
meas tran k6a find v(seq_c6) at=7.9u
meas tran k7a find v(seq_c7) at=7.9u
meas tran pass1 find v(seq_pass) at=7.9u
meas tran done1 find v(seq_done) at=7.9u
meas tran k0 find v(seq_c0) at=15.5u
meas tran k1 find v(seq_c1) at=15.5u
meas tran k2 find v(seq_c2) at=15.5u
meas tran k3 find v(seq_c3) at=15.5u
meas tran k4 find v(seq_c4) at=15.5u
meas tran k5 find v(seq_c5) at=15.5u
meas tran k6 find v(seq_c6) at=15.5u
meas tran k7 find v(seq_c7) at=15.5u
meas tran pass find v(seq_pass) at=15.5u
meas tran done find v(seq_done) at=15.5u
let count1 = k0a + 2*k1a + 4*k2a + 8*k3a + 16*k4a + 32*k5a + 64*k6a + 128*k7a
let count = k0 + 2*k1 + 4*k2 + 8*k3 + 16*k4 + 32*k5 + 64*k6 + 128*k7
print n_packets q_pos_fc q_neg_fc count1 pass1 done1 count pass done
.endc
.end
