# hokdet block interfaces

The contract between the blocks of the channel: what each port carries, at what level, and who
drives it. Every block file in spice/ keeps to it; the channel netlist joins the blocks by it.

## Supplies and references
- VDD: 3.3 V analog supply (3.0 to 3.6 V over corners). VSS: 0 V, also every NMOS bulk.
- hokdet_channel takes the 3.3 V supply on four pins that the chip ties together: VDD (core,
  injector, clamp, level shifters, UP|DN gate), VDD_CUP and VDD_CDN (the two comparators) and VDD_OS
  (the one-shot and hokdet_bias). Bench i50 meters each of the last three on its own 0 V source.
- DVDD: 1.2 V logic supply of the sequencer, the kit's stdcell buffers and the 1.2 V side of the
  level shifters (1.08 to 1.32 V over corners).
- VREF = 1.00 V, VH = 1.20 V, VL = 0.80 V: bench references, each through 1 kOhm with 10 nF to VSS.
- IREF: the bench pushes 1 uA from VDD into the IREF pin of hokdet_bias (current source with
  1 GOhm in parallel). All bias comes from it; no block is self-biased.

## Bias currents
hokdet_bias sinks a current from each consumer's IB pin toward VSS (an NMOS mirror output).
Each consumer holds its IB pin with a diode-connected sg13_hv_pmos to VDD and mirrors from it.
| pin | current sunk | consumer |
|---|---|---|
| IB_OTA | 2 uA | hokdet_ota IB |
| IB_CUP | 1 uA | hokdet_comp IB of comp_up |
| IB_CDN | 1 uA | hokdet_comp IB of comp_dn |
| IT | 1 uA | hokdet_oneshot IT (the timing current I_OS is mirrored from it) |

## Signals
- SUM: the summing node: detector, OTA inverting input (INN), C2's top plate, reset switch side A,
  injector. Sits at VREF while integrating. Keep its diffusions minimal (leakage).
- AMP: the OTA output; FB: C2's bottom plate and reset switch side B. AMP and FB are joined in the
  channel; the stb bench breaks the loop between them.
- Comparators: comp_up INP = AMP, INN = VH; comp_dn INP = VL, INN = AMP. OUT is 0/VDD logic, high
  when INP > INN - delta, delta = 7 mV (the designed inward trip shift). OUT drives CUP or CDN.
- hokdet_oneshot: CUP, CDN in (0/VDD). RST high closes the reset NMOS gate (0/VDD, slow falling
  edge >= 50 ns); RSTF high closes the finisher and falls about 20 ns after RST has fallen; RSTB is
  the complement of RSTF, with fast edges. As the finisher opens, RSTB turns the PMOS half off and the
  NMOS dummy on, and RSTF turns the PMOS dummy on: each switch's dummy turns the other way at the same
  instant. RSTF's gate load: the finisher (NMOS 0.595/0.45) and the PMOS dummy (0.3/0.4); RSTB's: the
  PMOS half (0.3/0.4) and the NMOS dummy (0.375/0.5); RST's: the main gate (1/1). UP (or DN) is a 0/VDD pulse of width T_r for a reset fired by CUP (or CDN).
  Power-on reset inside: RST held until the bias current flows, VDD is above about 2.6 V and no
  longer rising.
- hokdet_injector: STB, POL in (0/VDD, from hokdet_lsup). One packet each rising edge of STB:
  about 10 fC into SUM; POL = 1 draws charge out of SUM (V_amp rises, fires UP), POL = 0 puts it in.
  POL is latched while STB is low (phase 1): a change of POL while STB is high moves nothing until
  the next packet (row inj_pol_move, review R13).
- hokdet_lsup: A (0/DVDD) to Y (0/VDD), non-inverting. hokdet_lsdn: A (0/VDD) to Y (0/DVDD).

## Sign
I_in is conventional current into SUM. Electrons (I_in < 0) make V_amp rise and fire UP.

## Supply coupling
VDD couples into SUM at about 22 fF per volt through the OTA's input pair (measured while designing
the power-on reset): a supply step of 1 mV moves V_amp by about 0.22 mV until the next reset.

## Wire loads
The core is drawn (layout/hokdet_core.py): benches simulate its C-only extraction, and its
schematic carries no estimated wire load. Outside the core, estimated wire loads are the kit's
cparasitic device (the AMP route to the comparators in hokdet_channel, the comparator inputs, the
one-shot's outputs), each marked in its file as an estimate.
