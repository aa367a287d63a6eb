# ---------------------------------------------------------------------------------------------
# Makefile  build, benches, tests and sign-off
# ---------------------------------------------------------------------------------------------

SHELL := /bin/bash
CORNER ?= tt_27C_1v80
N ?= 20
PYTHON ?= python3
CELLS := rx bbpd dco div bias obuf
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/pll_ctrl.sv rtl/pll_cosim.v

# Arguments are checked before anything is built or written.
CHECK_CORNER = $(PYTHON) tools/header.py --check '$(CORNER)'
CHECK_N = if ! [[ '$(N)' =~ ^(1[4-9]|2[0-2])$$ ]]; then \
            echo "N must be a whole number from 14 to 22 in plain decimal, not '$(N)'"; exit 2; fi

.PHONY: all loop model swaps dco dac duty plate bias div rx bbpd obuf netlists cosim test pytest signoff pending plots clean
all: loop

netlists: $(NETLISTS)
build/cells/%.spice: cells/%.sch tools/netlist.sh
	@tools/netlist.sh $<

cosim: build/cosim/pll_cosim.so
build/cosim/pll_cosim.so: $(RTL) tools/build_cosim.sh
	@tools/build_cosim.sh

# The main job: run A, the whole loop on transistors from a 300 ps step through the gear shift,
# beside the sign-off's runs S, B and L, four simulations at once.
loop:
	@$(CHECK_CORNER)
	@$(CHECK_N)
	@$(MAKE) --no-print-directory netlists cosim
	$(PYTHON) benches/loop.py --corner '$(CORNER)' --n $(N) --runs A,S,B,L --jobs 4 --dir build/runs/loop_$(CORNER)_n$(N)

# The model bench at one corner: block fits, then the loop model, with its plots in doc/plots
model:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) benches/model.py --corner '$(CORNER)' --dir build/runs/model_$(CORNER) --plots doc/plots

# The behavioural loop, and the same loop with each block swapped for its cells (tt, side by side)
swaps:
	@$(MAKE) --no-print-directory netlists cosim
	printf '%s\n' none bbpd div dco | xargs -P 4 -I{} $(PYTHON) benches/loop_swap.py {}

dco:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_points.py dco '$(CORNER)'

# The fine DAC's carry steps at one corner, nominal devices (schematic); signoff sim ... dac
# --samples 30 gives the mismatch run.
dac:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/dac.sp '$(CORNER)' --dir build/runs/dac_$(CORNER)
	SIGNOFF_DIR=build/runs/dac_$(CORNER) $(PYTHON) benches/dac_post.py

# The output's duty cycle at 1.1 GHz at one corner, nominal devices (schematic); signoff sim ...
# duty --samples 30 gives the mismatch run.
duty:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/duty.sp '$(CORNER)' --dir build/runs/duty_$(CORNER)

# The off band plates' history at one corner (schematic): band 15 reached from band 16 and from
# band 14, read 0.1 and 1 us after each step.
plate:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/plate.sp '$(CORNER)' --dir build/runs/plate_$(CORNER)

# Block benches at one corner (schematic), for design work.
bias div rx bbpd obuf:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/$@.sp '$(CORNER)' --dir build/runs/$@_$(CORNER)

# Sweeps that no sign-off row reads, recorded in build/runs: the divider's counts, duty, power,
# release setup and highest ck rate at both ends of temperature; the detector's offset,
# resolution time, metastability window and power at the corner's own temperature.
.PHONY: div_sweep bbpd_sweep
div_sweep:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	for temp in -40 125; do \
	  $(PYTHON) tools/run_deck.py benches/div_sweep.sp '$(CORNER)' --temp $$temp \
	    --dir build/runs/div_sweep_$(CORNER)_$${temp}C || exit 1; \
	done

bbpd_sweep:
	@$(CHECK_CORNER)
	@$(MAKE) --no-print-directory netlists
	$(PYTHON) tools/run_deck.py benches/bbpd_sweep.sp '$(CORNER)' --dir build/runs/bbpd_sweep_$(CORNER)

# doc/plots/*.png from the runs above (make dco CORNER=tt_27C_1v80; make loop)
plots:
	$(PYTHON) tools/plots.py tuning build/runs/dco_$(CORNER)_*/band_table.csv -o doc/plots/tuning.png
	$(PYTHON) tools/plots.py lock build/runs/loop_$(CORNER)_n$(N)/runA/loop_cycles.csv -o doc/plots/lock.png \
	  --run "run A of make loop CORNER=$(CORNER) N=$(N): the whole loop on transistors (schematic), commit $$(git rev-parse --short HEAD)"

# doc/plots/tuning.png and lock.png from the last sign-off run (make test): the dco bench's band
# tables at the typical corner's four points and run L at tt
SIGNED := build/signoff/ashbang/spec
.PHONY: signoff_plots
signoff_plots:
	$(PYTHON) tools/plots.py tuning $(SIGNED)/dco/tt_27C_1v80_temp_*/band_table.csv -o doc/plots/tuning.png \
	  --run "dco bench of signoff run signoff/ashbang.toml at $$(git rev-parse --short HEAD), tt points"
	$(PYTHON) tools/plots.py lock $(SIGNED)/loop/tt_27C_1v80/runL/loop_cycles.csv -o doc/plots/lock.png \
	  --run "run L at tt of signoff run signoff/ashbang.toml at $$(git rev-parse --short HEAD): settling run, oscillator and divider behavioural (schematic)"

# The logic bench: cocotb cases around the bit-true model, and the Icarus reset test
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py --dir build/logic

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim
	$(PYTHON) tools/timed.py build/signoff/ashbang signoff run signoff/ashbang.toml

pending:
	@echo "== signoff/pending (figures not met yet, and parts not built yet)"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
