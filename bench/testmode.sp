testmode: the self-test, N packets of each sign through the injector, sequencer co-simulated
* Rows: testmode, testmode_mc (pulses).
* The whole channel with no input current; the sequencer (rtl/hokdet_seq.sv, compiled by Icarus)
* runs in ngspice by d_cosim and drives STB_LV and POL_LV through the kit's stdcell buffers on DVDD
* (bench/seq_cosim.inc); UP|DN returns through hokdet_lsdn and a stdcell buffer. Clock 10 MHz, made in
* the event domain (it reaches only the co-simulated RTL), its first edge at about 70 ns.
* Thresholds are VH and VL at VREF +- 0.2 V. One transient holds both tests, since a co-simulation
* can't be restarted within a run: after the supply ramp the sequencer leaves reset at 3 us; test 1
* starts at 5 us with POL = 1 (packets draw charge out of SUM: UP pulses); after its N packets (one
* every 16 clocks) and settling, its count is read, POL goes to 0 and test 2 starts (DN pulses).
* pulses is the sequencer's count farther from N/2. Each test also prints its done and pass flags and
* the UP or DN pulses counted on the analog side in its window, which must equal the sequencer's
* count: the run fails where they differ, or where done is not set when the count is read.
.include $ROOT/spice/hokdet_channel.spice
.include $ROOT/bench/inc/fixture.inc
.include $ROOT/bench/seq_cosim.inc
* delay: the co-simulated RTL's outputs leave it 30 ns after the clock edge. d_cosim cannot take a
* step back: with the default 1 ns, an output found inside an analog step already taken cut that
* step back past a time the RTL had reached ('time reversal in Icarus Shim VPI'). 30 ns is longer
* than the largest analog step (20 ns, set on the tran line), so no output lands inside a taken
* step. It moves STB and POL by 30 ns against the clock, which no analog block sees (STB's width,
* the packet period and the count are unchanged).
.model seq_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hokdet_seq.vvp"] delay=30n
.param npk=64
.param t_test={npk*1.6u+1.2u}
.param t_start1=5u t_start2={t_start1+t_test+1u}
.csparam t_read1={t_start1+t_test+0.3u}
.csparam t_start2c={t_start1+t_test+1u}
.csparam t_stop={t_start1+2*t_test+1.5u}
.csparam half={npk/2}
iin 0 sum 0
* the clock's enable (bench/seq_cosim.inc makes the 10 MHz clock in the event domain from it)
vclken clk_en_s 0 pwl(0 0 20n 0 21n {dvdd})
rclken clk_en_s clk_en 50
vrstn rstn_s 0 pwl(0 0 3u 0 3.001u {dvdd})
rrstn rstn_s rstn 50
vstart start_s 0 pwl(0 0 {t_start1} 0 {t_start1+1n} {dvdd} {t_start1+200n} {dvdd} {t_start1+201n} 0
+ {t_start2} 0 {t_start2+1n} {dvdd} {t_start2+200n} {dvdd} {t_start2+201n} 0)
rstart start_s start 50
vpol pol_s 0 pwl(0 {dvdd} {t_start2-0.5u} {dvdd} {t_start2-0.499u} 0)
rpol pol_s pol_in 50
xch vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(seq_done) v(seq_pass) v(seq_c0) v(seq_c1) v(seq_c2) v(seq_c3) v(seq_c4) v(seq_c5) v(seq_c6) v(seq_c7)
.control
* the largest step 20 ns, held by the tran line (see delay above)
tran 20n $&t_stop 0 20n uic
* the run's accepted time points (the self-test's cost, counted)
let points = length(time)
print points
let t_end = t_stop - 20n
set worst_text = -1
foreach test 1 2
  if $test = 1
    let t_from = 4.9u
    let t_to = t_read1
  else
    let t_from = t_start2c - 0.1u
    let t_to = t_end
  end
  let worst = $worst_text
  meas tran done_end find v(seq_done) at=$&t_to
  meas tran pass_end find v(seq_pass) at=$&t_to
  let count = 0
  foreach bit 0 1 2 3 4 5 6 7
    meas tran b find v(seq_c$bit) at=$&t_to
    let count = count + (b gt 0.5)*2^$bit
  end
  if $test = 1
    let hi = v(up) gt 1.65
  else
    let hi = v(dn) gt 1.65
  end
  let n = length(hi)
  let tt = time[1,n-1]
  let inside = (tt gt t_from) * (tt lt t_to)
  let analog = mean(((hi[1,n-1] - hi[0,n-2]) gt 0.5)*inside)*(n-1)
  echo "test $test: count $&count, analog pulses $&analog, done $&done_end, pass $&pass_end"
  if done_end < 0.5
    echo "Error: the sequencer is not done when test $test is read"
  end
  if abs(analog - count) > 0.5
    echo "Error: the sequencer counted $&count pulses, the channel made $&analog, in test $test"
  end
  if worst < 0
    let worst = count
  end
  if abs(count - half) > abs(worst - half)
    let worst = count
  end
  set worst_text = "$&worst"
end
let pulses = $worst_text
print pulses
.endc
.end
