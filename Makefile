# ==============================================================================
# Makefile                addend-ref: simulation, trim, tests
# ==============================================================================
# Every simulation runs through signoff (the project's sign-off tool) or
# scripts/run_deck.sh, one ngspice thread per run.
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
FUNC_DIR = build/signoff/core.sim.function/spec/function/tt
TRIM_DIR = build/signoff/core.sim.trim/spec/trim/tt

.PHONY: sim-typ trim test unit open-loop signoff gmid blocks clean

# whole IP on transistors at 27 C and 3.3 V, trimmed, every code
sim-typ:
	signoff sim signoff/core.toml function --corner tt
	@$(PYTHON) -m addend.post function --dir $(FUNC_DIR)

# TRIM search on bgr_core with the ladder's load at tt, no mismatch
trim:
	signoff sim signoff/core.toml trim --corner tt --samples 0
	@awk '$$1 == "trimmed" { print "TRIM=" $$2 }' $(TRIM_DIR)/trim.dat

# unit tests, the open-loop bench, every configuration, then what is open
test: unit open-loop
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

# DR-3: VBG forced from 0 V to 1.2 V, the core must deliver more than its load
open-loop:
	sh scripts/run_deck.sh benches/open_loop.sp tt
	$(PYTHON) -m addend.post open_loop --dir build/project/open_loop_tt

signoff:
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
