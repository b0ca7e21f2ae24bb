* The one-shot's loads as in the channel, for its benches and delay tables. Nodes: VDD, VREF, RST,
* RSTB, RSTF, UP, DN.
* RST: the reset gate's main NMOS gate (1u x 1u, hokdet_rstsw XMN); channel at VREF
xlr1 VREF RST VREF 0 sg13_hv_nmos w=1u l=1u ng=1
* RSTB: the PMOS half (0.3u x 0.4u, n-well at VREF) and the NMOS dummy's gate (0.375u x 0.5u)
xlb1 VREF RSTB VREF VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
xlb2 VREF RSTB VREF 0 sg13_hv_nmos w=0.375u l=0.5u ng=1
* RSTF: the finisher's gate (0.595u x 0.45u) and the PMOS dummy's (0.3u x 0.4u, n-well at VREF)
xlf1 VREF RSTF VREF 0 sg13_hv_nmos w=0.595u l=0.45u ng=1
xlf2 VREF RSTF VREF VREF sg13_hv_pmos w=0.3u l=0.4u ng=1
* UP, DN: a level-shifter input and an OR-gate input each (kit devices' gates) plus route
xlu1 0 UP 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlu2 VDD UP VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xlu3 0 UP 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xlu4 VDD UP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xld1 0 DN 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xld2 VDD DN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xld3 0 DN 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xld4 VDD DN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xcwr RST 0 cparasitic c=5f    $ * estimate: RST route to the core
xcwb RSTB 0 cparasitic c=5f   $ * estimate: RSTB route to the core
xcwf RSTF 0 cparasitic c=3f   $ * estimate: RSTF route
xcwu UP 0 cparasitic c=3f     $ * estimate: UP route
xcwd DN 0 cparasitic c=3f     $ * estimate: DN route

