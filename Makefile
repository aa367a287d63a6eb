# ashbang: build and bench targets.
#   make                      the main job: the transistor loop at the typical corner, N = 20
#   make test                 the tests, then `signoff run` on signoff/ashbang.toml, then the pending list
#   make dco  CORNER=...      the oscillator bench (band table) at the corner's four (temp, vdd) points
#   make loop CORNER=... N=.. the whole loop in ngspice, every analog block on transistors
#   make netlists / cosim     xschem netlists of the cells / the logic's Verilator library for d_cosim
# Every ngspice run is one thread in its own run folder under build/runs/.

SHELL := /bin/bash
CORNER ?= tt_27C_1v80
N ?= 20
PYTHON ?= python3
CELLS := rx bbpd dco div bias obuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/pll_ctrl.sv rtl/pll_cosim.v

# Arguments are checked before anything is built or written.
CHECK_CORNER = $(PYTHON) tools/header.py --check '$(CORNER)'
CHECK_N = if ! [[ '$(N)' =~ ^[0-9]+$$ ]] || (( $(N) < 14 || $(N) > 22 )); then \
            echo "N must be a whole number from 14 to 22 (the specification's range), not '$(N)'"; exit 2; fi

.PHONY: all loop dco bias div rx bbpd obuf netlists cosim test pytest signoff pending plots clean
all: loop

netlists: $(NETLISTS)
build/cells/%.spice: cells/%.sch tools/netlist.sh
	@tools/netlist.sh $<

cosim: build/cosim/pll_cosim.so
build/cosim/pll_cosim.so: $(RTL) tools/build_cosim.sh
	@tools/build_cosim.sh

loop:
	@$(CHECK_CORNER)
	@$(CHECK_N)
	@$(MAKE) --no-print-directory netlists cosim
	$(PYTHON) benches/loop.py --corner '$(CORNER)' --n $(N) --dir build/runs/loop_$(CORNER)_n$(N)

dco:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_points.py dco '$(CORNER)'

# Block benches at one corner (schematic), for design work.
bias div rx bbpd obuf:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/$@.sp '$(CORNER)' --dir build/runs/$@_$(CORNER)

# doc/plots/*.png from the runs above (make dco CORNER=tt_27C_1v80; make loop)
plots:
	$(PYTHON) tools/plots.py tuning build/runs/dco_$(CORNER)_*/band_table.csv -o doc/plots/tuning.png
	$(PYTHON) tools/plots.py lock build/runs/loop_$(CORNER)_n$(N)/runA/loop_cycles.csv -o doc/plots/lock.png

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim
	@start=$$(date +%s); status=0; signoff run signoff/ashbang.toml || status=$$?; \
	  echo "signoff run: wall time $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "== signoff/pending (figures not met yet, and parts not built yet)"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
