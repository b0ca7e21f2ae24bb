# hokdet: tables, simulation and sign-off of the charge-to-pulse-frequency channel.
#   make tables                 gm/ID sweeps and delay tables (tables/*.csv, generated)
#   make sim [CORNER=ss TEMP=70] the whole channel on transistors at one corner and temperature
#   make testmode [N=64]        the self-test bench, both signs (one run each), at CORNER and TEMP
#   make layout                 the core's GDS (layout/hokdet_core.py), its DRC, LVS and extraction
#   make layout-png             docs/core_layout.png from that GDS
#   make crossings              each block's shortest bench at the crossing corners (outside CI)
#   make test                   what CI runs: the project's tests, then signoff/core.toml and signoff/hokdet.toml
SHELL := /bin/bash
CONFIG := signoff/hokdet.toml
CORNER ?= tt
TEMP ?= 27
N ?= 64
SIM_BENCHES := q1n i50 testmode

# The layout scripts need the klayout module and gdstk (pip install gdstk): $PYTHON_EXE by default.
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: all args tables rtl sim testmode test test-make signoff gds layout layout-png crossings clean
all: rtl

tables:
	python3 tables/gmid.py
	python3 tables/delay.py

# The sequencer, compiled by Icarus for ngspice's d_cosim (ivlng), into build/rtl (never committed).
# N packets a test (64 in the chip); the pass band stays the RTL's. Compiled every time (under a
# second), so a test of another N never leaves its build behind for the next run.
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -P hokdet_seq.N=$(N) -o build/rtl/hokdet_seq.vvp rtl/hokdet_seq.sv

# CORNER is a process (tt, ss, ff), taken at TEMP on the configuration's corner of that process
# nearest in temperature, or one of the configuration's corners by name.
define pick_corner
case "$(CORNER)" in \
  tt) c=tt; t0=27;; \
  ss) if [ "$(TEMP)" -lt 35 ]; then c=ss_cold; t0=0; else c=ss_hot; t0=70; fi;; \
  ff) c=ff_hot; t0=70;; \
  ss_cold) c=ss_cold; t0=0;; ss_hot) c=ss_hot; t0=70;; ff_hot) c=ff_hot; t0=70;; \
  *) echo "make: unknown corner '$(CORNER)'; the corners are tt, ss and ff (with TEMP), or by name tt, ss_cold, ss_hot, ff_hot" >&2; exit 2;; \
esac; \
case "$(TEMP)" in ''|*[!0-9-]*) echo "make: TEMP is a whole number of degrees C, not '$(TEMP)'" >&2; exit 2;; esac; \
at=""; [ "$(TEMP)" = "$$t0" ] || at="--at temp=$(TEMP)"
endef

# The corner and temperature are checked before anything is built or run.
args:
	@$(pick_corner)

# Each target builds what it simulates: the sequencer (rtl) and the drawn core's extraction (layout).
sim: args rtl layout
	@$(pick_corner); set -x; signoff sim $(CONFIG) $(SIM_BENCHES) --corner $$c $$at --samples 0

testmode: args rtl layout
	@$(pick_corner); set -x; signoff sim $(CONFIG) testmode --corner $$c $$at --at npk=$(N) --samples 0

# make's own argument checks, and then the whole sign-off run; SIGNOFF OPEN exits 0, FAIL does not.
test: rtl test-make signoff

test-make:
	bash tests/test_make.sh
	bash tests/test_clone.sh

# Both configurations, whole: the drawn core's own (signoff/core.toml) and the channel's. Each runs
# even when the other fails; make fails if either does.
signoff: rtl layout
	signoff run signoff/core.toml; core=$$?; signoff run $(CONFIG); chan=$$?; [ $$core -eq 0 ] && [ $$chan -eq 0 ]

# Each block's shortest bench at the crossing corners (crossings/crossings.toml), outside CI; writes
# docs/crossings.md. JOBS=N sets the cores.
crossings: rtl layout
	bash crossings/run.sh

# The drawn core: the GDS, then the kit's DRC, LVS against spice/hokdet_core.spice and the C-only
# extraction through signoff (signoff/core.toml); the extracted netlist is build/extracted/hokdet_core.spice.
gds:
	@$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install -q gdstk
	mkdir -p build/layout
	$(PYTHON) layout/hokdet_core.py

layout: gds
	signoff run signoff/core.toml --only drc,lvs,pex
	signoff extract signoff/core.toml hokdet_core

layout-png: layout
	$(PYTHON) layout/snap.py build/layout/hokdet_core.gds docs/core_layout.png

clean:
	rm -rf build
