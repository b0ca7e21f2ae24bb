#!/bin/sh
# Compiles the self-test sequencer for ngspice's d_cosim (Icarus Verilog, simulation="ivlng") into
# build/rtl/ (a build product, never committed). Run from anywhere; paths are the project's.
#   build/rtl/hokdet_seq.vvp     N = 64 packets, as in the chip (testmode bench)
#   build/rtl/hokdet_seq_n4.vvp  N = 4 and pass band [2, 2], for the short cosimulation smoke bench
#                                (bench/seq_smoke.sp: one test passes, one fails)
set -e
cd "$(dirname "$0")/.."
mkdir -p build/rtl
iverilog -g2012 -Wall -o build/rtl/hokdet_seq.vvp rtl/hokdet_seq.sv
iverilog -g2012 -Wall -P hokdet_seq.N=4 -P hokdet_seq.LO=2 -P hokdet_seq.HI=2 -o build/rtl/hokdet_seq_n4.vvp rtl/hokdet_seq.sv
