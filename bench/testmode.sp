testmode: the self-test, N packets of one sign through the injector, sequencer co-simulated
* Rows: testmode, testmode_mc (pulses), testmode_points (points); one sign a run, pol = 1 or 0.
* The whole channel with no input current; the sequencer (rtl/hokdet_seq.sv, compiled by Icarus)
* runs in ngspice by d_cosim and drives STB_LV and POL_LV through the kit's stdcell buffers on DVDD
* (bench/seq_cosim.inc); UP|DN returns through hokdet_lsdn and a stdcell buffer. Clock 10 MHz, made in
* the event domain (it reaches only the co-simulated RTL), its first edge at about 70 ns.
* Thresholds are VH and VL at VREF +- 0.2 V. After the supply ramp the sequencer leaves reset at
* 3 us; POL_IN is set from the start; the test starts at 8 us, after the power-on reset's release at
* every corner (the deck prints the release as t_release_us and fails if it comes later than 0.5 us
* before the start): pol = 1 draws charge out of SUM (V_amp
* rises, UP pulses), pol = 0 puts it in (DN pulses). After N packets (one every 16 clocks) and
* settling the count is read. pulses is the sequencer's count; the UP or DN pulses counted on the
* analog side in the test's window must equal it, and done must be set when it is read: the run
* fails otherwise.
* A packet reaches SUM in two parts, most as STB rises and the rest as it falls. For each packet
* that fires no reset, part1 is V_amp 400 ns after STB's rise less V_amp just before it. For each
* deciding packet (one whose period, up to the next STB rise, holds a reset), V_amp after its first
* part is taken as V_amp just before its STB rise plus the part1 of the packet before it; beyond is
* how far that lies past the threshold (VH for UP, VL for DN), negative where the reset comes only
* after STB falls (the second part decides; counted as n_late). pass_mv is the least beyond over
* the deciding packets that follow a reset, with the previous cycle's second part already on C2
* (the architecture's margin); pass_first_mv is the first deciding packet's, which follows the start-up with no second
* part on C2. The comparator trips delta (7 mV) inside the threshold, so the margin over the trip is
* pass_mv + delta.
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
.param npk=64 pol=1
.param t_test={npk*1.6u+1.2u}
.param t_start=8u
.csparam t_read={t_start+t_test+0.3u}
.csparam t_stop={t_start+t_test+0.5u}
.csparam t_from={t_start-0.1u}
.csparam t_start_c={t_start}
.csparam npkc={npk}
.csparam polc={pol}
iin 0 sum 0
* the clock's enable (bench/seq_cosim.inc makes the 10 MHz clock in the event domain from it)
vclken clk_en_s 0 pwl(0 0 20n 0 21n {dvdd})
rclken clk_en_s clk_en 50
vrstn rstn_s 0 pwl(0 0 3u 0 3.001u {dvdd})
rrstn rstn_s rstn 50
vstart start_s 0 pwl(0 0 {t_start} 0 {t_start+1n} {dvdd} {t_start+200n} {dvdd} {t_start+201n} 0)
rstart start_s start 50
vpol pol_s 0 {pol*dvdd}
rpol pol_s pol_in 50
xch vdd vdd vdd vdd dvdd 0 vref vh vl iref sum up dn stb_lv pol_lv updn_lv hokdet_channel
.save v(up) v(dn) v(xch.amp) v(xch.stb) v(xch.rst) v(vh) v(vl) v(seq_done) v(seq_pass) v(seq_c0)
+ v(seq_c1) v(seq_c2) v(seq_c3) v(seq_c4) v(seq_c5) v(seq_c6) v(seq_c7)
* The matrix is solved by KLU, not Sparse 1.3: the same counts and about as many points, about 15 %
* less time a run (eight runs side by side, design failures of 26 December). Neither solver is
* shown to avoid the solver stop recorded there.
.option klu
.control
if polc <> 0 and polc <> 1
  echo "Error: pol is 0 or 1, not $&polc"
end
* the largest step 20 ns, held by the tran line (see delay above)
tran 20n $&t_stop 0 20n uic
* the run's accepted time points (the self-test's cost, counted)
let points = length(time)
* the power-on reset's release: RST's first fall, before the test starts
let t_release = -1
meas tran t_release when v(xch.rst)=1.5 fall=1
let t_release_us = t_release*1e6
if t_release < 0 or t_release > t_start_c - 0.5u
  echo "Error: the power-on reset released at $&t_release_us us, not 0.5 us before the test starts"
end
* read the sequencer's count, done and pass
meas tran done_end find v(seq_done) at=$&t_read
meas tran pass_end find v(seq_pass) at=$&t_read
let count = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran b find v(seq_c$bit) at=$&t_read
  let count = count + (b gt 0.5)*2^$bit
end
* count the channel's pulses of the test's sign in its window
if polc = 1
  let hi = v(up) gt 1.5
else
  let hi = v(dn) gt 1.5
end
let n = length(hi)
let tt = time[1,n-1]
let inside = (tt gt t_from) * (tt lt t_read)
let analog = mean(((hi[1,n-1] - hi[0,n-2]) gt 0.5)*inside)*(n-1)
echo "test pol $&polc: count $&count, analog pulses $&analog, done $&done_end, pass $&pass_end"
if done_end < 0.5
  echo "Error: the sequencer is not done when the count is read"
end
if abs(analog - count) > 0.5
  echo "Error: the sequencer counted $&count pulses, the channel made $&analog"
end
* each packet: its first part, or, for a deciding packet, how far V_amp passes the threshold
let sgn = 2*polc - 1
let part1_last = 0
let part1_sum = 0
let part1_n = 0
let pass_mv = 1e3
let pass_first_mv = 1e3
let n_dec = 0
let n_late = 0
let k = 1
while k <= npkc
  let tk = -1
  meas tran tk when v(xch.stb)=1.5 rise=$&k
  if tk < 0
    echo "Error: STB's rise $&k was not found"
    break
  end
  let t_a = tk - 1n
  let t_b = tk + 400n
  let t_c = tk + 790n
  let t_d = tk + 1590n
  meas tran va find v(xch.amp) at=$&t_a
  meas tran vb find v(xch.amp) at=$&t_b
  meas tran rmax max v(xch.rst) from=$&tk to=$&t_c
  meas tran rmax2 max v(xch.rst) from=$&tk to=$&t_d
  if (rmax < 1.5) & (rmax2 > 1.5)
    let n_late = n_late + 1
  end
  if rmax2 > 1.5
    if part1_n > 0
      if polc = 1
        meas tran vthr find v(vh) at=$&tk
      else
        meas tran vthr find v(vl) at=$&tk
      end
      let beyond = 1000*sgn*(va + part1_last - vthr)
      if n_dec = 0
        let pass_first_mv = beyond
      else
        if beyond < pass_mv
          let pass_mv = beyond
        end
      end
      let n_dec = n_dec + 1
    end
  else
    let part1_last = vb - va
    let part1_sum = part1_sum + 1000*(vb - va)
    let part1_n = part1_n + 1
  end
  let k = k + 1
end
if n_dec < 2
  echo "Error: fewer than two deciding packets were found ($&n_dec)"
end
let part1_mv = part1_sum/part1_n
echo "packets: $&part1_n fired no reset (mean first part $&part1_mv mV), $&n_dec deciding, $&n_late of them after STB fell (second part)"
let pulses = count
print pulses points pass_mv pass_first_mv part1_mv t_release_us
.endc
.end
