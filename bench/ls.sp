ls: level-shifter delays, hokdet_lsup and hokdet_lsdn at the corner's DVDD and VDD
* Rows: ls_up_delay (tpd_up_ns), ls_dn_delay (tpd_dn_ns): the worse edge of each, from the input's
* crossing of half its swing to the output's crossing of half its swing.
* lsup: a 1.2 V pulse (1 ns edges, 50 Ohm) through the kit's sg13g2_buf_1 on DVDD, the sequencer's
* output buffer in the channel; load: the injector's STB input (the real block, SUM at VREF).
* lsdn: a 0/VDD pulse through 1 kOhm (about a small 3.3 V gate's output), 1 ns edges; load: the kit's
* sg13g2_buf_1 on DVDD, the sequencer's input.
.include $ROOT/spice/hokdet_lsup.spice
.include $ROOT/spice/hokdet_lsdn.spice
.include $ROOT/spice/hokdet_injector.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vvdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* VREF as the bench DAC output: 1 kOhm with 10 nF
vref_s vref_s 0 1.0
rref vref_s vref 1k
cref vref 0 10n
* ---- up-shifter
vinu inu_s 0 pulse(0 {dvdd} 20n 1n 1n 100n 200n)
rinu inu_s inu 50
xbu a_up inu dvdd 0 sg13g2_buf_1
xup a_up y_up vdd dvdd 0 hokdet_lsup
* its load: the injector, SUM held at VREF, POL high through 1 kOhm
vsum sum vref 0
vpol pol_s 0 {vdd}
rpol pol_s pol 1k
xinj vdd 0 vref sum y_up pol hokdet_injector
* ---- down-shifter
vind ind_s 0 pulse(0 {vdd} 20n 1n 1n 100n 200n)
rind ind_s a_dn 1k
xdn a_dn y_dn vdd dvdd 0 hokdet_lsdn
xbl yb_dn y_dn dvdd 0 sg13g2_buf_1
.tran 10p 250n
.meas tran tu_r trig v(a_up) val='dvdd/2' rise=1 targ v(y_up) val='vdd/2' rise=1
.meas tran tu_f trig v(a_up) val='dvdd/2' fall=1 targ v(y_up) val='vdd/2' fall=1
.meas tran td_r trig v(a_dn) val='vdd/2' rise=1 targ v(y_dn) val='dvdd/2' rise=1
.meas tran td_f trig v(a_dn) val='vdd/2' fall=1 targ v(y_dn) val='dvdd/2' fall=1
.meas tran tpd_up_ns param='max(tu_r, tu_f)*1e9'
.meas tran tpd_dn_ns param='max(td_r, td_f)*1e9'
.end
