# ==============================================================================
# Makefile                addend-ref: simulation, trim, tests
# ==============================================================================
# Every simulation runs through signoff (the project's sign-off tool) or
# scripts/run_deck.sh, one ngspice thread per run.
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNC_DIR = build/signoff/core.sim.function/spec/function/tt
TRIM_DIR = build/signoff/core.sim.trim/spec/trim/tt
MODEL_DIR = build/signoff/core.sim.model/spec/model

.PHONY: deps sim-typ trim model datasheet corners crossings test unit open-loop load-noise signoff gmid blocks layout gds extract layout-png clean

# Python packages that the scripts import, the install line of .ci/run
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check numpy scipy matplotlib pytest klayout gdstk

# whole IP on transistors at 27 C and 3.3 V, trimmed, every code
sim-typ: extract
	signoff sim signoff/core.toml function --corner tt
	@$(PYTHON) -m addend.post function --dir $(FUNC_DIR)

# TRIM search on bgr_core with the ladder's load at tt, no mismatch
trim: extract
	signoff sim signoff/core.toml trim --corner tt --samples 0
	@awk '$$1 == "trimmed" { print "TRIM=" $$2 }' $(TRIM_DIR)/trim.dat

# output model at every corner: block runs, fit, error budget, and the
# agreement with the whole IP at the 1.2 V code
model: extract
	signoff sim signoff/core.toml model -j 3
	@$(PYTHON) -m addend.model --report $(MODEL_DIR)

# doc/datasheet plots and tables, and the README's results block, from the
# last signoff run of core.toml
datasheet: deps
	$(PYTHON) -m addend.datasheet --run build/signoff/core --out doc/datasheet --readme README.md

# every row's bench at slow_cold and fast_hot, the function record at tt,
# core_start and drift with ten seeds at the corners and crossings, and the
# VBG pulls beyond the rows' own at tt, the corners and crossings
corners: extract
	$(PYTHON) -m addend.corners

# the blocks' shortest benches at the four crossings, into doc/crossings.rst
crossings: extract
	$(PYTHON) -m addend.crossings --doc doc/crossings.rst

# bgr_core GDS, then KLayout DRC, netgen LVS and Magic extraction through signoff
layout: extract
	signoff run signoff/bgr_core.toml --only drc,lvs,pex

gds: deps
	$(PYTHON) layout/bgr_core.py

# Magic's netlist of the drawn core, made ready for simulation (layout/extracted.py)
extract: gds
	signoff extract -D core_netlist= --out build/signoff/extract signoff/bgr_core.toml bgr_core
	$(PYTHON) layout/extracted.py build/extracted/bgr_core.spice build/extracted/bgr_core_sim.spice

# doc/bgr_core_layout.png, a generated picture of the drawn core
layout-png: gds
	$${PYTHON_EXE:?PYTHON_EXE must name the KLayout Python} layout/plot.py build/gds/bgr_core.gds doc/bgr_core_layout.png

# unit tests, every configuration, then what is open
# core.toml ends on its planted faults, which run nearly one at a time, so
# the other configurations run beside it at the lowest priority and take
# only the cores that it leaves idle. Each log is printed in turn.
test: unit extract
	@mkdir -p build/logs; status=0; \
	signoff run signoff/core.toml > build/logs/core.log 2>&1 & core=$$!; \
	for config in $(filter-out signoff/core.toml,$(CONFIGS)); do \
	  nice -n 19 signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; \
	wait $$core || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit: deps
	$(PYTHON) -m pytest -q tests

# the open-loop bench at the specification's corners and the five crossings
# on the core's schematic; signoff/core.toml and crossings.toml judge it
OPEN_LOOP_CORNERS := tt slow_cold fast_hot ff_bcs_125c_2v7 ss_wcs_125c_3v6 \
                     ss_bcs_m40c_2v7 ff_wcs_125c_2v7 ff_bcs_m40c_3v6 ss_bcs_125c_2v7
open-loop:
	@for corner in $(OPEN_LOOP_CORNERS); do \
	  sh scripts/run_deck.sh benches/open_loop.sp $$corner || exit 1; \
	  $(PYTHON) -m addend.post open_loop --dir build/project/open_loop_$$corner || exit 1; \
	done

# one amplifier load's 0.1 Hz to 10 Hz current noise against its source
# degeneration, a record for the noise stretch row (doc/failures.rst, entry 13)
load-noise:
	sh scripts/run_deck.sh benches/load_noise.sp tt
	cat build/project/load_noise_tt/load_noise.dat

signoff: extract
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

gmid:
	$(PYTHON) scripts/gmid.py

# the blocks' own benches at tt, for design work
blocks:
	for deck in dc stab psrr noise tran; do sh blocks/buffer/run.sh $$deck.cir tt; done
	sh blocks/ladder/run.sh blocks/ladder/tb_ladder.spice tt
	sh blocks/ladder/run.sh blocks/ladder/tb_ladder_mismatch.spice tt
	sh blocks/dec3to8/run.sh blocks/dec3to8/tb_dec3to8.spice tt
	sh blocks/mux8/run.sh blocks/mux8/tb_mux8.spice tt

clean:
	rm -rf build
