* hokdet_oneshot: level-armed, current-starved one-shot with power-on reset, sg13_hv, 3.3 V.
* CUP/CDN (0/VDD) set latch PU/PD; Q = PU | PD. While Q is high, I_OS (1 uA, mirrored from IT)
* discharges the MOS capacitor C_H on node X from VDD; X stays above VDD - 1.4 V, so C_H (NMOS
* gate on X, channel on VSS) is in strong inversion over its whole ramp (review DR6). A PMOS with
* its source on VDD, the rail the ramp starts from, trips once V_SG = VDD - X reaches about 1.0 V
* and resets the latches: T_r ~ C_H V_SG,trip / I_OS + half of RST's fall, and only RST's fall
* follows VDD (a trip at VDD/2 made T_r grow 20 % from 3.0 to 3.6 V; design failures).
* Re-arming waits until RSTF has fallen (RST fully down + about 20 ns). A comparator that was low
* at some moment after RST went down sets its latch as it rises; one that stayed high through the
* reset (its level held from AMP tied to SUM) sets it only after the blanking time T_b, about 100 ns
* after RSTF: level-armed, it never locks up (DR1), and in an overload only the right sign fires
* (review R6), one pulse each T_r + 90 ns or so (0.34 us at tt).
* RST: fast rise, falling edge starved by an NMOS mirror of IT (1 uA into about 30 fF, DR3).
* RSTB: the complement of RSTF, fast: it rises as the finisher opens (hokdet_rstsw needs that).
* RSTF: rises with RST, falls about 20 ns after RST is down (low-threshold sense + starved delay).
* POR: RST is held high and the latches reset until the bias current flows, VDD is above V_DET
* (about 2.4 V tt, 2.10-2.62 V over corners, bench por) and VDD has stopped rising (below about 0.2 V/us);
* then BV, charged from I_REF, releases it about 0.12 us later (review DR1).
* No inverter follows a starved ramp at its full current (TD, DL and BN; HL through a series
* device): each ramp meets a stage whose PMOS is limited to 1-2 uA by a mirror of IT, and each slow
* edge that such a stage makes meets a second limited stage; a bypass gated by Q or QB gives a limited
* stage its full drive on the opposite edge, which comes while the reset starts. No positive feedback.
* Supply current: static, IT diode 1 uA + NMOS-side diode 0.125 uA + POR level detector 0.55 uA; I_OS
* 1 uA only during a pulse, the trip sink's 0.5 uA only at the ramp's end, the delay ramp's 0.5 uA
* and the blanking's 0.25 uA only while they run, a limited stage at most its limit while a ramp
* crosses it. With I_REF and hokdet_bias: 4.72 to 5.87 uA over the four corners, 5.23 uA at tt at +-50 nA (bench i50, row osbias_current).
* IT: hokdet_bias sinks 1 uA from IT; a PMOS diode to VDD holds it (docs/interfaces.md).
.subckt hokdet_oneshot VDD VSS CUP CDN IT RST RSTB RSTF UP DN
* ================= bias =================
xmpd IT IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1       $ IT diode, 1 uA: 0.5 uA/um at L 4 um (tables: gmid_sg13_hv_pmos, L 4 um), long L: mirror output's VDS differs by 1.5 V
xmpn VN IT VDD VDD sg13_hv_pmos w=2u l=32u ng=1      $ an eighth of xmpd's W/L: 0.125 uA into the NMOS diode (1 uA before: 0.875 uA less static current)
xmnd VN VN VSS VSS sg13_hv_nmos w=2u l=34.4u ng=1    $ NMOS diode for the sinks: at 0.125 uA it sets VN about where 2u/4u did at 1 uA (L scaled from 17.2 um at 0.24 uA), so a 2u/4u sink still carries about 1 uA
* ================= timing ramp =================
xmos XS VN VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ I_OS = 1 uA, same unit as xmnd; L 4 um: ro holds the current while X falls 1.4 V
xmsw X Q XS VSS sg13_hv_nmos w=1u l=0.45u ng=1       $ ramp switch, closed while Q is high: R_on << ramp's 1/gm
xmpc X Q VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1       $ precharge X to VDD while Q is low: 150 fF in a few ns
xmch VSS X VSS VSS sg13_hv_nmos w=7.3u l=4u ng=1     $ C_H, NMOS in inversion (X above VDD - 1.4 V, 1.6 V at 3.0 V): 4.3 fF/um2 x 29 um2 = 126 fF; the limited TB stage trips at TD about V_T, earlier than at VDD/2, so 28 um2 became 29.2: T_r 233 ns at tt, 227-241 ns over the corners (bench tr)
* Trip: a PMOS referred to VDD, the rail that X starts from, against a 0.5 uA sink: TD rises once
* V_SG = VDD - X reaches about 1.0 V, a fixed distance below VDD, so the ramp's length does not follow VDD
xtdp TD X VDD VDD sg13_hv_pmos w=1u l=4u ng=1        $ trip device: 0.5 uA/um at L 4 um needs V_SG 0.93-1.07 V over ff 70 C to ss 0 C, 1.00 V tt (near its zero-TC density; a DC sweep of the device)
xtds TD VN VSS VSS sg13_hv_nmos w=1u l=4u ng=1       $ its sink, 0.5 uA: half a unit of xmnd, as xdls; draws nothing while X is at VDD (TD at 0)
* TB = not TD, limited while Q is high: xtbn trips against xtbl's 1 uA (TD about V_T), so the stage
* conducts at most that through TD's slow rise (0.91 uA average in a plain inverter, bench i50 at tt)
xtbn TB TD VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1     $ full pull-down
xtbp TB TD TBP VDD sg13_hv_pmos w=1.5u l=1u ng=1
xtbl TBP IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1      $ limiter, one unit of xmpd: 1 uA
xtbb TBP Q VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1     $ bypass once Q is low: TB rises fast as TD is cleared
xtdr TD RDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ clears TD once RDB is up (Q low): no slow fall of TD through xtds into the bypassed stage
* T = TD restored through a weak stage (TB falls over about 10 ns at tt, 14 ns at ff_hot) and two
* minimum inverters: the weak stage conducts a few uA at most on that edge, the next ones see fast edges
xtwn TW TB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1     $ weak: L 2 um
xtwp TW TB VDD VDD sg13_hv_pmos w=0.5u l=2u ng=1
xtxn TX TW VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xtxp TX TW VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xttn T TX VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ T, high at the trip: resets the latches
xttp T TX VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1      $ 2x the NMOS, minimum L: a sharp edge into the latches
* ================= power-on reset =================
* Holds POR high (RST high, latches reset) while any of these holds, then releases about 0.12 us
* after the last one clears (BV charged from I_REF): (1) the bias current does not flow (VDD below about 2 V): nothing
* charges BV; (2) VDD is below V_DET = V_SG(p) + V_GS(n) + V_GS(n sense), about 2.39 V at tt (2.10 V
* ff 70 C, 2.44 V ss 70 C, 2.62 V ss 0 C; bench por, falling VDD), at least 300 mV under the lowest
* supply, 3.0 V, and above the lowest VDD at which the channel still works at each corner (bench q1n,
* see signoff/hokdet.toml, rows por_*); (3) VDD is still rising faster than
* about 0.2 V/us. (3) is needed because VDD couples into SUM through the OTA's internal nodes
* (tail, folding nodes, about 1 pF of input-pair gate) at about 22 fF/V: every 23 mV that VDD rises
* after the last reset leaves 5 mV on V_amp, so the reset must outlast the supply's ramp.
* At a supply already up at t = 0 (operating point) none holds: BV sits at VDD and POR is low.
* Static current 0.5 uA (level detector 0.25 uA + its sense 0.25 uA); the ramp sense draws none at rest.
* -- (2) level: diode stack from VDD into a 0.25 uA sink; the sense NMOS pulls E low once the
* stack's foot PL2 passes its V_GS, i.e. VDD > V_DET
xpla PL1 PL1 VDD VDD sg13_hv_pmos w=2u l=4u ng=1     $ 0.125 uA/um; long L: little process spread of V_ov. W sets V_DET with xplb and xple: 2u, 1u, 2u give 2.39 V tt, 2.10-2.62 V over the corners (bench por)
xplb PL1 PL1 PL2 VSS sg13_hv_nmos w=1u l=4u ng=1   $ 0.25 uA/um, V_GS plus body effect; half of xpla's W: twice as wide (all three) moved V_DET about 230 mV down, ten times to 1.70 V at ff_hot (bench por, design failures)
xpls PL2 VN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1    $ stack sink, quarter unit of xmnd: 0.25 uA
xple E PL2 VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ sense, 0.125 uA/um at trip (xplp's 0.25 uA), as xpla
xplp E IT VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1      $ E pull-up, quarter unit of xmpd: 0.25 uA
* -- (3) ramp sense: C_S's displacement current C_S x dVDD/dt, mirrored 1:1, against about 97 nA from I_REF
xcs VDD S VDD VDD sg13_hv_pmos w=10u l=10u ng=1      $ C_S, PMOS in inversion (V_SG = VDD - S > 1.3 V), gate on S: about 0.43 pF for 100 um2; a 10 us ramp to 3.0-3.6 V gives 130-155 nA. Gate, not channel, on S: with the channel on S the operating point failed at tt (gmin 1e-15)
xsd S S VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1        $ diode: takes the displacement current and holds S near V_T, so S falls back within a few 100 ns of the ramp's end
xsm H S VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1        $ 1:1 mirror of it into H
xsp1 H1 IT VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1     $ three quarter units of xmpd in series: about 97 nA (simulated, I_REF 1 uA), so ramps above about 0.22 V/us hold
xsp2 H2 IT H1 VDD sg13_hv_pmos w=0.5u l=4u ng=1
xsp3 H IT H2 VDD sg13_hv_pmos w=0.5u l=4u ng=1
xhbn HB H VSS VSS sg13_hv_nmos w=1u l=1u ng=1        $ HB = not H, trip near 0.8 V (weak PMOS): HB falls early on H's rise
xhbp HB H VDD VDD sg13_hv_pmos w=0.5u l=4u ng=1
* -- release delay: BV charged by 1 uA from I_REF, held at 0 by E (2) or HB (3)
xmpp BV IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1       $ one unit of xmpd: 1 uA, flows only when the bias current does (1)
xbre BV E VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1     $ holds BV at 0 while VDD < V_DET: sinks the 1 uA with E well above V_T
xbrh BV HB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ holds BV at 0 while VDD rises
xmcp VSS BV VSS VSS sg13_hv_nmos w=4u l=4u ng=1      $ C_P, about 70 fF: 1 uA takes BV to VDD/2 in about 0.12 us
xipn POR BV VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1    $ POR = not BV
xipp POR BV VDD VDD sg13_hv_pmos w=1.5u l=1u ng=1
* ================= UP latch (NOR latch, reset-dominant) =================
* Set: SETU = CUP & !RSTF & !(BLK & !LU). While the reset holds AMP to SUM the comparators' levels
* mean nothing (in an overload SUM, and AMP with it, sits past the other sign's threshold). A CUP
* that was low at some moment after RSTF fell (flag LU) sets the latch as it rises: the comparator
* whose level is true once the loop is open fires with no added delay, and normal pulses never wait. A CUP that stayed high through the reset sets it only once BLK has
* fallen, T_b after RSTF (AMP's recovery with the loop open and the comparator's delay): level-
* armed, it fires again after each reset while CUP stays high (DR1).
xicun CUPB CUP VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ minimum gates: logic loads of a few fF
xicup CUPB CUP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* LU: NAND latch LUB = NAND(OPN, LU), LU = NAND(LUB, CUP): LUB held high while OPN is low (RSTF
* up), then cleared by CUP low
xlbn1 LUB OPN LB1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    $ minimum logic: the flag drives one gate pair
xlbn2 LB1 LU VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xlbp1 LUB OPN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xlbp2 LUB LU VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xlun1 LU LUB LU1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xlun2 LU1 CUP VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xlup1 LU LUB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xlup2 LU CUP VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* SETU = NOR(CUPB, RSTF, BLK & LUB); xsun2 and xsup2 (RSTF) are as they were, so RSTF keeps its load
xsun1 SETU CUPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsun2 SETU RSTF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsun3 SETU BLK SUB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsun4 SUB LUB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsup1 SU2 CUPB SU1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsup2 SU1 RSTF VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsup3 SETU BLK SU2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsup4 SETU LUB SU2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
* PUB = NOR(SETU, PU)
xbun1 PUB SETU VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbun2 PUB PU VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbup1 PUB SETU BU1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xbup2 BU1 PU VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* PU = NOR(PUB, T, POR)
xpun1 PU PUB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpun2 PU T VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpun3 PU POR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpup1 PU PUB PU1 VDD sg13_hv_pmos w=3u l=0.4u ng=1
xpup2 PU1 T PU2 VDD sg13_hv_pmos w=3u l=0.4u ng=1
xpup3 PU2 POR VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
* ================= DN latch, the same =================
xicdn CDNB CDN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xicdp CDNB CDN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xldbn1 LDB OPN DB1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xldbn2 DB1 LD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xldbp1 LDB OPN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
xldbp2 LDB LD VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xldn1 LD LDB LD1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xldn2 LD1 CDN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xldp1 LD LDB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xldp2 LD CDN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xsdn1 SETD CDNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdn2 SETD RSTF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdn3 SETD BLK SDB VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdn4 SDB LDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xsdp1 SD2 CDNB SD1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsdp2 SD1 RSTF VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsdp3 SETD BLK SD2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xsdp4 SETD LDB SD2 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xbdn1 PDB SETD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbdn2 PDB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbdp1 PDB SETD BD1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xbdp2 BD1 PD VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xpdn1 PD PDB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpdn2 PD T VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpdn3 PD POR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xpdp1 PD PDB PD1 VDD sg13_hv_pmos w=3u l=0.4u ng=1
xpdp2 PD1 T PD2 VDD sg13_hv_pmos w=3u l=0.4u ng=1
xpdp3 PD2 POR VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
* ================= Q = PU | PD =================
xqbn1 QB PU VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xqbn2 QB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xqbp1 QB PU QB1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xqbp2 QB1 PD VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xqn Q QB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1      $ drives the ramp switches and the RST logic
xqp Q QB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* ================= RST = Q | POR, starved fall =================
xrdn1 RDB Q VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xrdn2 RDB POR VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xrdp1 RDB Q RD1 VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrdp2 RD1 POR VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xrstp RST RDB VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1  $ fast rise: 20 fF in about 2 ns
xrstn RST RDB RS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xrsts RS VN VSS VSS sg13_hv_nmos w=2u l=4u ng=1      $ starved fall: one unit of xmnd, 1 uA from I_REF
xcrst RST VSS cap_cmim w=3u l=3u                      $ 14 fF own load (1.5 fF/um2 + edge), about half of RST's 30 fF with gates and route: 0.8 VDD x 30 fF / 1 uA = 80 ns
* ================= RSTF: up with RST, down about 20 ns after RST is down =================
xhln HL RST VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ low-threshold sense of RST (strong NMOS, weak PMOS: trip near the NMOS threshold, about 0.6 V)
xhlp HL RST HLQ VDD sg13_hv_pmos w=0.3u l=4u ng=1   $ weak: limits crowbar current during RST's slow fall; gate on RST as before, so RST's load is unchanged
xhlq HLQ VSS VDD VDD sg13_hv_pmos w=0.3u l=4u ng=1   $ in series, gate on VSS: halves that current (0.30 to 0.20 uA at ff_hot, bench i50's periods) and tracks the corner as xhlp does
xdlp DL HL VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1     $ DL rises fast when RST rises
xdln DL HL DLS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xdls DLS VN VSS VSS sg13_hv_nmos w=1u l=4u ng=1      $ starved fall, 0.5 uA into DL's gates and drains alone (about 5 fF): RSTF 23.5 ns at tt, 13.1-36.9 ns over the corners after RST's 10 % point (bench tr)
* DLA = not DL, limited: xfbn holds DLA low against xfbl's 2 uA until DL is near V_T + 0.4 V; DLC =
* not DLA, limited the same way, falls fast once DLA passes V_T; DLB = not DLC. A plain inverter on DL
* drew 1.73 uA (tt) and 2.93 uA (ff_hot) averaged over bench i50's periods.
xfbn DLA DL VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ full pull-down
xfbp DLA DL FBP VDD sg13_hv_pmos w=1u l=0.4u ng=1
xfbl FBP IT VDD VDD sg13_hv_pmos w=4u l=4u ng=1      $ limiter, two units of xmpd: 2 uA
xf2n DLC DLA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ full pull-down
xf2p DLC DLA F2P VDD sg13_hv_pmos w=1u l=0.4u ng=1
xf2l F2P IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1      $ limiter 1 uA
xf2b F2P QB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1    $ bypass while Q is high: DLC rises fast as the reset starts (DL up, DLA down)
xf3n DLB DLC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xf3p DLB DLC VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* RSTF's fall is shaped with no current through both of its drivers: DLB turns xffp off and xffa on at
* once, and the pull-down xffn turns on as its gate FG ramps at 0.5 uA, so RSTF falls in a few ns
* (10-90 %), as it did when a slow DLB drove a plain inverter (the reset gate's finisher and dummies
* are set on that fall; a step-driven fall of 0.2 ns moved the pedestal, bench pedestal).
xffa RSTF DLB FFS VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ off at once as DLB falls: RSTF rises with no current through xffn; 2 um so that xffn sets the fall
xffn FFS FG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   $ RSTF's pull-down, turned on as FG ramps
xfsn FG DLC VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 $ FG falls fast as the reset starts
xfsp FG DLC FGP VDD sg13_hv_pmos w=1u l=0.4u ng=1
xfsl FGP IT VDD VDD sg13_hv_pmos w=1u l=4u ng=1      $ FG's ramp current, 0.5 uA from I_REF: sets RSTF's fall and with it the pedestal (with these RSTB drivers 0.6 uA gave -0.494 mV at ss_hot 3.6 V, 0.4 uA +0.726 mV at ff_hot 3.6 V; bench pedestal)
xffp RSTF DLB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  $ RSTF's rise with RST
* ================= OPN and BLK: the loop is open; blanking =================
* OPN = not RSTF through a minimum inverter: about 1 fF more on RSTF, which moved the pedestal by
* under 0.01 mV (bench pedestal's deck, tt, 3.0 V). HL, DL and DLB take no new gate: 5 fF more on HL
* lengthened RSTF's lag by 3 ns and moved the pedestal by 0.4 mV in the same deck.
xopn OPN RSTF VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1  $ least gate on RSTF; OPN drives about 5 fF: rise in about 1 ns
xopp OPN RSTF VDD VDD sg13_hv_pmos w=0.3u l=0.4u ng=1
* BN is held at VDD while OPN is low (RSTF up) and discharged by 0.25 uA from I_REF once RSTF is
* down; BNA = not BN, limited, rises once BN is near V_T + 0.3 V; BNC = not BNA, limited; BNB = not
* BNC; BLK = not BNB falls at the end of the blanking: T_b ~ C_BN (VDD - V_T - 0.3 V) / 0.25 uA.
xbkp BN OPN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1    $ precharges BN to VDD while RSTF is up, against no sink
xbkw BN OPN BKS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1    $ the sink's switch, open while RSTF is up
xbks BKS VN VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1       $ starved fall, 0.25 uA: a quarter unit of xmnd
xcbk BN VSS cap_cmim w=1.14u l=1.14u                    $ the kit's least MIM (2.3 fF) beside about 9 fF of gates and drains: T_b about 113 ns at ff_hot (dev deck of bench i50, run os2_dev/N_ffh)
xbin BNA BN VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1       $ full pull-down
xbip BNA BN BIP VDD sg13_hv_pmos w=1.5u l=1u ng=1
xbil BIP IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1         $ limiter 1 uA (1.79 uA average in a plain inverter, bench i50 at tt)
xb2n BNC BNA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ full pull-down
xb2p BNC BNA B2P VDD sg13_hv_pmos w=1u l=0.4u ng=1
xb2l B2P IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1         $ limiter 1 uA
xb2b B2P QB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1       $ bypass while Q is high: BNC rises fast as BN is precharged
xb3n BNB BNC VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1      $ L 1 um: little current on BNC's edge
xb3p BNB BNC VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
xbon BLK BNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ drives the two set gates' BLK inputs
xbop BLK BNB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
* ================= RSTB = not RSTF, fast =================
* The reset gate's SUM dummy and PMOS half (gates on RSTB) must turn the other way as the finisher
* opens, not while the loop is still closed (hokdet_rstsw): RSTB is RSTF inverted, one gate later,
* with fast edges (load: the PMOS half 0.3/0.4, the dummy 0.3/0.5 and route, about 8 fF: about 1 ns).
xrbn RSTB RSTF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ RSTB's edge sets the dummy's share of the pedestal: half these widths moved it 0.06 mV at ss_hot 3.6 V (bench pedestal)
xrbp RSTB RSTF VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* ================= UP / DN outputs =================
xu1n UPB PU VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xu1p UPB PU VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xu2n UP UPB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   $ drives a level-shifter input and an OR gate
xu2p UP UPB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
xd1n DNB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xd1p DNB PD VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
xd2n DN DNB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
xd2p DN DNB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* ================= hold capacitors on the latches =================
* A latch node with only a few fF of gates was carried to its other state in one implicit step at
* the blanking's end (design failures, 25 December): each latch and set node keeps its own 3.6 fF
* beside its gates. With them the 8-packet self-test at twice the deck's truncation tolerance (tt,
* pol 1) counts 4, right, against 5 without. At tt with this one-shot: T_r 233.1 ns and RSTF's lag
* 23.5 ns (bench tr), pedestal 0.151 and 0.114 mV at 3.0 and 3.6 V (bench pedestal's deck).
xhpu PU VSS cap_cmim w=1.5u l=1.5u                    $ 3.6 fF (1.5 fF/um2 + edge), as xcdl
xhpd PD VSS cap_cmim w=1.5u l=1.5u                    $ as xhpu
xhpub PUB VSS cap_cmim w=1.5u l=1.5u                  $ as xhpu
xhpdb PDB VSS cap_cmim w=1.5u l=1.5u                  $ as xhpu
xhsu SETU VSS cap_cmim w=1.5u l=1.5u                  $ as xhpu
xhsd SETD VSS cap_cmim w=1.5u l=1.5u                  $ as xhpu
xhq Q VSS cap_cmim w=1.5u l=1.5u                      $ as xhpu
xhqb QB VSS cap_cmim w=1.5u l=1.5u                    $ as xhpu
.ends hokdet_oneshot
