* Self-test lines idle, for the benches that don't run the sequencer: STB_LV and POL_LV held low by
* 1.2 V logic drivers with 50 Ohm, and UP|DN (UPDN_LV) loaded by the kit's stdcell buffer on DVDD, as
* the sequencer's synchroniser input would load it.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vstb_s stb_s 0 0
rstb_s stb_s stb_lv 50
vpol_s pol_s 0 0
rpol_s pol_s pol_lv 50
xupdn_load updn_buf updn_lv dvdd 0 sg13g2_buf_1
