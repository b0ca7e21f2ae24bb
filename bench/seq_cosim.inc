* seq_cosim.inc: the self-test sequencer (rtl/hokdet_seq.sv) in a channel deck, by d_cosim with Icarus.
* Build first: make rtl (build/rtl/hokdet_seq.vvp, N packets, 64 by default).
* The including deck defines the model seq_dut, the compiled sequencer (ngspice substitutes no
* parameter inside the path, and a second .model of one name is silently ignored), e.g.
*   .model seq_dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hokdet_seq.vvp"]
* and has a node dvdd (the 1.2 V logic supply), and drives, 0/DVDD:
*   CLK_EN (the clock's enable, high from 20 ns), RSTN, START, POL_IN;
*   UPDN_LV, from hokdet_lsdn (the channel's UPDN_LV port).
* It gets STB_LV and POL_LV from the kit's sg13g2_buf_2 on dvdd (transistor netlists: the
* sequencer's output drivers; the channel's STB_LV and POL_LV ports), and, for printing,
* 0/1 V copies of the sequencer's state: seq_busy, seq_done, seq_pass and seq_c0 .. seq_c7 (count,
* LSB first): count = sum over k of v(seq_ck) * 2^k.
* UPDN_LV reaches the sequencer through the kit's sg13g2_buf_1 on dvdd, the real load on
* hokdet_lsdn. Bridge delays are set (XSPICE defaults to 1 ns): inputs switch 10 ps after the
* crossing of half of DVDD, outputs leave the DACs with 100 ps edges and get their real edges from
* the kit buffers.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* input buffer on UPDN_LV (the sequencer's input cell)
xseq_ib seq_updn_b UPDN_LV dvdd 0 sg13g2_buf_1

* analog to digital: thresholds at half of DVDD, no hysteresis band
aseq_in [CLK_EN RSTN START POL_IN seq_updn_b] [seq_d_clken seq_d_rstn seq_d_start seq_d_pol seq_d_updn] seq_adc
.model seq_adc adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=10p fall_delay=10p

* The sequencer's 10 MHz clock, made in the event domain: a NAND gate whose output returns to its
* own input toggles every 50 ns once its enable is high. The clock reaches nothing but the
* co-simulated RTL, which has no analog input, so it needs no analog waveform; an analog pulse
* source put four breakpoints a cycle into the whole channel's transient (about a fifth of its
* time points, each restarting the step at order 1: design failures, the self-test bench's time).
aseq_clk [seq_d_clken seq_d_clk] seq_d_clk seq_clk
.model seq_clk d_nand rise_delay=50n fall_delay=50n input_load=0

* the sequencer: one input vector (clk rst_n start pol updn), one output vector
* (stb pol_o busy done pass count[7:0], MSB first), in the module's port order
aseq [seq_d_clk seq_d_rstn seq_d_start seq_d_pol seq_d_updn]
+ [seq_d_stb seq_d_polo seq_d_busy seq_d_done seq_d_pass seq_d_c7 seq_d_c6 seq_d_c5 seq_d_c4
+ seq_d_c3 seq_d_c2 seq_d_c1 seq_d_c0] seq_dut

* digital to analog, to the kit's output buffers: 0/DVDD with 100 ps edges
aseq_out [seq_d_stb seq_d_polo] [seq_stb_a seq_pol_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=100p t_fall=100p
xseq_bs STB_LV seq_stb_a dvdd 0 sg13g2_buf_2
xseq_bp POL_LV seq_pol_a dvdd 0 sg13g2_buf_2

* state for printing: 0/1 V, loaded by nothing
aseq_fig [seq_d_busy seq_d_done seq_d_pass seq_d_c0 seq_d_c1 seq_d_c2 seq_d_c3 seq_d_c4 seq_d_c5
+ seq_d_c6 seq_d_c7] [seq_busy seq_done seq_pass seq_c0 seq_c1 seq_c2 seq_c3 seq_c4 seq_c5 seq_c6
+ seq_c7] seq_fig
.model seq_fig dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
