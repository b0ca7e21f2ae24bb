# hokdet

hokdet is transistor-level IP: one channel of a charge-to-pulse-frequency front end that reads the
beam current of a direct electron detector, on IHP SG13G2 with 3.3 V sg13_hv devices. The
collecting electrode (1 pF) feeds the summing node of a folded-cascode OTA, which integrates the
current on C2 = 100 fF, the centre unit of a 3x3 cap_cmim array. Two comparators at VREF +- 0.2 V fire
a current-starved one-shot that resets C2 for T_r through long-channel reset gates, so each output
pulse stands for 20 fC: f = I_net / (dV*C2 + T_dead*I_net). It reads from 1 pA upward. A two-phase
injector and a SystemVerilog sequencer test it in production with 10 fC packets. The technique
follows "A Rad-hard On-chip CMOS Charge Detector with High Dynamic Range" (Saenz-Noval,
Lenero-Bardallo, Carmona-Galan and Gontard).

```
  VREF 1.0  VH 1.2  VL 0.8  IREF 1 uA  CLK 10 MHz  VDD 3.3  DVDD 1.2   (from the bench)
                                +-------------- hokdet_core ---------------+
  detector 1 pF   I_in -> SUM --+-- hokdet_rstsw (RST, RSTB, RSTF) --------+
                         |      +-- C2: centre of hokdet_caparray (3x3) ---+-- FB = AMP
                         |      +-- hokdet_ota (-)SUM (+)VREF ----- AMP ---+
   hokdet_injector ------+                                            |
     STB, POL <- hokdet_lsup <- sequencer              hokdet_comp (AMP vs VH) -> CUP
                                                       hokdet_comp (VL vs AMP) -> CDN
   hokdet_bias: IREF -> OTA, both comparators,                   |
                the one-shot                       hokdet_oneshot: POR, level-armed,
                                                   I_OS on a MOS C_H -> RST/RSTB/RSTF, UP, DN
   UP|DN -> hokdet_lsdn -> sequencer (rtl/hokdet_seq.sv, on DVDD, co-simulated by d_cosim)
```

## Results

RESULTS_TABLE

## Use

    make sim                  # the whole channel on transistors at tt, 27 C: benches q1n, i50, testmode
    make sim CORNER=ss TEMP=70
    make testmode N=64        # the self-test bench, sequencer co-simulated (N packets of each sign)
    make tables               # gm/ID and delay tables that the sizes cite (tables/*.csv, generated)
    make test                 # what CI runs: the make checks and `signoff run signoff/hokdet.toml`

CORNER is a process (tt, ss, ff) taken at TEMP on the configuration's corner of that process nearest
in temperature, or a corner by name (tt, ss_cold, ss_hot, ff_hot); anything else stops make with the
list. `make test` needs `signoff`, the sign-off command installed on the project's machines (with
ngspice 45, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT). Its last line is the verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, the project's one list of what is not met or not built yet, which CI prints first.

## What the figures rest on

- Every block is the kit's sg13_hv_nmos and sg13_hv_pmos, cap_cmim and, for estimated wire loads on
  SUM, AMP, FB, the comparator inputs and the one-shot's outputs, the kit's cparasitic. The kit's
  MOS subcircuits compute junction areas and perimeters from w when none are given (its model file
  sets as, ad, ps and pd from w, z1 and z2); an off 1 um NMOS drain at 1 V shows 1.0 fA at 27 C and
  3.0 fA at 70 C of junction leakage in this kit's models (a check run while writing the leak bench).
- Channel benches start from a real power-up: every node at 0 V with VDD, the references (1 kOhm
  and 10 nF, a DAC output) already at their levels, VDD, DVDD and I_REF ramping. Inputs have real
  source impedances and edges; each block drives its real next stage.
- Noise is an estimate from .noise plus the reset's kTC (ngspice has no periodic noise analysis and
  its devices are silent in transient).
- Solver settings for every bench are in signoff/hokdet.toml with their reasons.
- A whole `signoff run` takes about an hour on 8 cores: the self-test bench (128 packets, 64 resets
  on the whole channel with the co-simulated sequencer) costs about half an hour of one core a run,
  at four corners and ten mismatch samples.

## Layout of the repository

- spice/: one block a file, hand-written SPICE with the reason for each size beside its device;
  hokdet_core and hokdet_channel join them. Block ports and levels: docs/interfaces.md.
- rtl/: the self-test sequencer. bench/: plain ngspice decks, one for each bench of signoff/hokdet.toml.
- tables/: gm/ID and delay tables with their generators (generated CSV files).
- signoff/: the configuration, the copy of the locked limits, and the pending list.
- docs/: the review table (review.md), design failures (failures.md), block interfaces.
- tests/: the project's own tests (cases/, fixtures/, faults/).
