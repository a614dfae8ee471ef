# dsm: second-order switched-capacitor delta-sigma modulator on sky130A
SIGNOFF ?= signoff
CONFIG  := signoff/dsm.toml
PYTHON  ?= python3

.PHONY: all logic setup test main sweep-sre sweep-model chain-modes crossings plots layout merged clean

all: logic layout merged

# logic netlist from SystemVerilog (kit cells)
logic: build/logic/logic.spice

SC_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
build/logic/logic.spice: rtl/logic.sv rtl/phase_gen.sv rtl/synth.ys rtl/netlist.py
	mkdir -p build/logic
	ln -sf $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib build/logic/cells.lib
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -s rtl/synth.ys
	$(PYTHON) rtl/netlist.py build/logic/logic.json $(SC_HD)/spice/sky130_fd_sc_hd.spice -o $@

# Python packages of the measurements and tests
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# the whole modulator at tt
main: setup all
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --out build/main

# unit tests, then every sign-off configuration whole; the pending list is printed before the verdicts.
# The configurations run side by side, because the modulator's whole-circuit runs set the wall time
# and the others would otherwise wait for them; each report is printed once all have ended. The
# others run at a lower priority, so that the modulator's short runs clear first and its
# whole-circuit runs start early; the cores those leave idle then take the others. With fewer cores
# than eight the five whole-circuit runs fill every core, a lower priority then starves the others
# past signoff's time-out (the drawn leaves' loop2 at ff_cold did not finish in 30 minutes on two
# cores), so there every configuration runs at the same priority.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build/reports; pids=""; \
	for config in $(CONFIGS); do \
		priority=10; [ $$config = $(CONFIG) ] || [ $$(nproc) -lt 8 ] && priority=0; \
		nice -n $$priority $(SIGNOFF) run $$config > build/reports/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/reports/$$(basename $$config .toml).log; done; \
	exit $$status

# enhancer k and CB sweep at tt and ss_cold, recorded in doc/sweep_sre.md
sweep-sre:
	$(PYTHON) benches/sweep_sre.py

# model SNDR against level and DC transfer with the tt parameters of the model bench, recorded in
# doc/model_sweep.md with its CSV and plots (needs matplotlib); too long for CI. The modes'
# configuration runs the model bench once for each other mode's rows. signoff sim exits non-zero
# when a row is missed, so the sweep goes on when every set was written; the run folders are
# emptied first, so they are this run's.
MODES   := signoff/modes.toml
MODE_SETS := tt_lp_1_rate_0.5 tt_rate_2

sweep-model:
	rm -rf build/sweep_model build/sweep_model_modes
	$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/sweep_model \
		|| test -s build/sweep_model/spec/model/tt/params.svh
	$(SIGNOFF) sim $(MODES) model --corner tt --out build/sweep_model_modes \
		|| for set in $(MODE_SETS); do test -s build/sweep_model_modes/spec/model/$$set/params.svh || exit 1; done
	$(PYTHON) model/sweep.py build/sweep_model/spec/model/tt/params.svh
	$(PYTHON) doc/plots_sweep.py doc/model_sweep.csv doc/plots

# the whole modulator on transistors in the low-power and high-resolution modes at tt, with the
# model beside it; too long for CI, recorded in doc/chain_modes.md
chain-modes: all
	rm -rf build/chain_modes
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at lp=1 --at rate=0.5 --out build/chain_modes/low_power \
		> build/chain_modes_low_power.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at rate=2 --out build/chain_modes/high_resolution \
		> build/chain_modes_high_resolution.log 2>&1 & \
	wait
	cat build/chain_modes_low_power.log build/chain_modes_high_resolution.log

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
crossings: all
	$(PYTHON) benches/crossings.py

# drawn leaves from the kit's device generators: the first integrator's core (ota1, sre1, cmfb1), the
# second's amplifier and common-mode feedback (ota2, cmfb2), and both switched-capacitor cells (sc1, sc2)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := core int2 sc

layout:
	mkdir -p build/gds build/layout
	cd build/layout && for script in $(LAYOUTS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$$script.tcl > $$script.log 2>&1 \
			|| { tail -5 $$script.log; exit 1; }; \
	done

# The modulator's runs simulate the drawn leaves from Magic's extraction with the parallel fingers of
# each device merged into one instance (layout/merge.py); the leaves' own rows use the extraction as it is.
DRAWN := sc1 ota1 sre1 cmfb1 sc2 ota2 cmfb2

merged: layout
	$(SIGNOFF) extract signoff/core.toml $(DRAWN)
	$(PYTHON) layout/merge.py $(DRAWN:%=build/extracted/%.spice) -o build/merged

# datasheet plots from the last whole sign-off run (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py build/signoff/dsm doc/plots

clean:
	rm -rf build
