# puktune build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/tune_ctrl.sv rtl/tune_ctrl_cosim.sv

.PHONY: all netlists rtl layout tune check test signoff pending clean swing crossings parameters sweep retune opgrid cm_mismatch FORCE

all: netlists rtl layout

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
# xschem exits non-zero even on success, so the netlist itself is checked instead.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	@echo "netlist $*"
	@rm -f $@
	@xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { cat build/xschem/$*.log; echo "netlist of $* failed"; rm -f $@; exit 1; }

# Draw the op-amp with the kit's device generators
# Magic leaves EXTBlock off rppd, so it is added to the GDS afterwards.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/opamp.gds build/layout/opamp.spice

build/layout/opamp.gds: layout/opamp.tcl layout/extblock.py
	@mkdir -p build/layout
	@echo "layout opamp"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/opamp.tcl < /dev/null > build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@test -s build/layout/opamp_magic.gds || { cat build/layout/magic.log; echo "layout of opamp failed"; exit 1; }
	@klayout -zz -r layout/extblock.py -rd source=build/layout/opamp_magic.gds -rd target=$@

# Outline every n-well, since Magic extracts no well junction
build/layout/wells.txt: build/layout/opamp.gds layout/wells.py
	@klayout -zz -r layout/wells.py -rd source=build/layout/opamp.gds -rd target=$@

# Merge the extracted fingers into one device each, as the schematic has them, so each
# device draws its mismatch once, as in the schematic, and add the well junctions
build/layout/opamp.spice: build/layout/opamp.gds build/layout/wells.txt build/xschem/opamp.spice layout/merge.py
	@$(PYTHON) layout/merge.py build/layout/opamp_flat.spice build/xschem/opamp.spice $@ \
		--wells build/layout/wells.txt --ext build/layout/opamp_flat.ext

# Compile the tuning logic for d_cosim
rtl: build/rtl/tune_ctrl.vvp

build/rtl/tune_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

tune: all
	signoff sim signoff/puktune.toml tune --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

# The drawn op-amp first, then the whole filter with it extracted, each with its time
TIMED = /usr/bin/time -f "== $(1): %e s elapsed, %U s user, %S s system"

signoff: all
	$(call TIMED,signoff/opamp.toml) signoff run signoff/opamp.toml
	$(call TIMED,signoff/puktune.toml) signoff run signoff/puktune.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Run each part and print its time
check: all
	@for part in test signoff pending; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$part || exit 1; \
		echo "== make $$part took $$(( $$(date +%s) - start )) s"; \
	done

# Runs outside CI, recorded in doc/crossings.md
SWING_OUT ?= build/swing
CROSSINGS_OUT ?= build/crossings
JOBS ?= 2
CROSSING_BENCHES := tune tune_low stability startup offset common_mode
CROSSINGS := ff_low_supply ss_low_rc ff_high_rc tt_high_r
CROSSING_ff_low_supply := --corner ff_hot --at vdd=1.08 --at temp=85
CROSSING_ss_low_rc := --corner ss_cold --at rsh_rppd=221.0 --at cap_carea=1.275e-15
CROSSING_ff_high_rc := --corner ff_hot --at rsh_rppd=299.0 --at cap_carea=1.725e-15
# R at +10% against the kit's typical 260 ohm/sq, where the coarse search reverses in both
# modes. At +7.5% the 2.1 MHz mode's first VCOMP lies 0.1 mV inside REFL on the transistors.
CROSSING_tt_high_r := --corner tt --at rsh_rppd=286.0
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSINGS_OUT)/$(crossing)/$(bench)))

swing: all
	signoff sim signoff/puktune.toml swing swing_low --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(SWING_OUT); \
	git describe --always --dirty > $(SWING_OUT)/source.txt || echo unknown > $(SWING_OUT)/source.txt; \
	$(PYTHON) benches/crossings.py --swing $(SWING_OUT) --crossings $(CROSSINGS_OUT) --opgrid $(OPGRID_OUT) --check swing

# Run every bench at every crossing, then write the document, failures too
crossings: all
	@rm -rf $(CROSSINGS_OUT) && mkdir -p $(CROSSINGS_OUT)
	@git describe --always --dirty > $(CROSSINGS_OUT)/source.txt || echo unknown > $(CROSSINGS_OUT)/source.txt
	@$(MAKE) --no-print-directory -j $(JOBS) $(CROSSING_RUNS)
	$(PYTHON) benches/crossings.py --swing $(SWING_OUT) --crossings $(CROSSINGS_OUT) --opgrid $(OPGRID_OUT) --check crossings

# One bench at one crossing, its output kept beside the folder that signoff empties
# signoff sim exits non-zero on a missed row as well, so the document tells the two apart.
$(CROSSINGS_OUT)/%: FORCE
	@echo "crossing $*"
	@mkdir -p $(dir $@)
	@signoff sim signoff/puktune.toml $(notdir $*) $(CROSSING_$(patsubst %/,%,$(dir $*))) --samples 0 \
		--out $@ > $@.log 2>&1; echo "crossing $* finished with exit status $$?"

# Operating point of the core after reset over the process, temperature, supply, R and C
# grid, both modes in each run, two runs at a time, recorded with the commit
OPGRID_OUT ?= build/opgrid
OPGRID_CORNER_ss := ss_cold
OPGRID_CORNER_ff := ff_hot
OPGRID_POINTS := $(foreach process,ss ff,$(foreach temp,-40 85,$(foreach vdd,1.08 1.32,\
	$(foreach sheet,221.0 260.0 299.0,$(foreach area,1.275e-15 1.5e-15 1.725e-15,\
	$(OPGRID_OUT)/points/$(process)_$(temp)_$(vdd)_$(sheet)_$(area))))))

opgrid: all
	@rm -rf $(OPGRID_OUT) && mkdir -p $(OPGRID_OUT)/points
	@git describe --always --dirty > $(OPGRID_OUT)/source.txt || echo unknown > $(OPGRID_OUT)/source.txt
	@$(MAKE) --no-print-directory -j $(JOBS) $(OPGRID_POINTS)
	$(PYTHON) benches/opgrid.py --grid $(OPGRID_OUT) --source "commit $$(cat $(OPGRID_OUT)/source.txt)"; \
	status=$$?; \
	$(PYTHON) benches/crossings.py --swing $(SWING_OUT) --crossings $(CROSSINGS_OUT) --opgrid $(OPGRID_OUT) || exit 1; \
	exit $$status

# One grid point, named process_temp_vdd_sheet_area
# signoff sim exits non-zero where a start failed, so the table tells the runs apart.
$(OPGRID_OUT)/points/%: FORCE
	@echo "op point $*"
	@signoff sim signoff/puktune.toml op --corner $(OPGRID_CORNER_$(word 1,$(subst _, ,$*))) \
		--at temp=$(word 2,$(subst _, ,$*)) --at vdd=$(word 3,$(subst _, ,$*)) \
		--at rsh_rppd=$(word 4,$(subst _, ,$*)) --at cap_carea=$(word 5,$(subst _, ,$*)) --samples 0 \
		--out $@ > $@.log 2>&1; echo "op point $* finished with exit status $$?"

FORCE:

# Model parameters at tt, committed as puktune/parameters_tt.json for the logic testbench
PARAMETERS_OUT ?= build/parameters

parameters: all
	signoff sim signoff/puktune.toml model --corner tt --samples 0 --out $(PARAMETERS_OUT) || true
	cp $(PARAMETERS_OUT)/spec/model/tt/parameters.json puktune/parameters_tt.json

# Transistor re-tune from LOCK at tt, recorded in the datasheet
RETUNE_OUT ?= build/retune

retune: all
	signoff sim signoff/puktune.toml retune --corner tt --samples 0 --out $(RETUNE_OUT)
	@git describe --always --dirty > $(RETUNE_OUT)/source.txt || echo unknown > $(RETUNE_OUT)/source.txt

# Output common mode over 16 mismatch samples at tt, recorded in the datasheet
CM_MISMATCH_OUT ?= build/cm_mismatch

cm_mismatch: all
	@rm -rf $(CM_MISMATCH_OUT) && mkdir -p $(CM_MISMATCH_OUT)
	@git describe --always --dirty > $(CM_MISMATCH_OUT)/source.txt || echo unknown > $(CM_MISMATCH_OUT)/source.txt
	signoff sim signoff/puktune.toml common_mode --corner tt --samples 16 -j $(JOBS) --out $(CM_MISMATCH_OUT)/run

# Tuned error over the R and C grid and over offset draws, on the model
# The offset run gives the sigma of both offsets. signoff sim exits non-zero on a missed
# row too, so the sweep goes on and fails only where a run left no figures.
SWEEP_OUT ?= build/sweep

sweep: all
	@rm -rf $(SWEEP_OUT) && mkdir -p $(SWEEP_OUT)
	@git describe --always --dirty > $(SWEEP_OUT)/source.txt || echo unknown > $(SWEEP_OUT)/source.txt
	signoff sim signoff/puktune.toml model --corner tt --samples 0 --out $(SWEEP_OUT)/model || true
	signoff sim signoff/puktune.toml offset --corner tt --samples 16 -j $(JOBS) --out $(SWEEP_OUT)/offset || true
	$(PYTHON) benches/sweep.py --parameters $(SWEEP_OUT)/model/spec/model/tt/parameters.json \
		--offsets $(SWEEP_OUT)/offset/spec/values.csv --out $(SWEEP_OUT) --source "$$(cat $(SWEEP_OUT)/source.txt)"

clean:
	rm -rf build

# Place and route the tuning logic into build/flow
.PHONY: flow
flow:
	bash flow/run.sh

# Datasheet plots from a fresh tune run at the four corners
# No --corner is given, because it would judge every row at every corner, and the supply
# current is specified at tt alone. The rows' own corners are all four. signoff sim exits
# non-zero on a missed row too, so the plots are drawn first and the target fails afterwards.
# Add a plot as doc/plots/NAME.py and DATASHEET_PLOTS += NAME.
DATASHEET_OUT ?= build/datasheet/tune
DATASHEET_PLOTS := response tuning noise layout

.PHONY: datasheet

datasheet: all
	@start=$$(date +%s); \
	source=$$(git describe --always --dirty 2>/dev/null || echo unknown); \
	status=0; \
	signoff sim signoff/puktune.toml tune tune_low --samples 0 -j $(JOBS) --out $(DATASHEET_OUT) || status=$$?; \
	mkdir -p $(DATASHEET_OUT) && echo "$$source" > $(DATASHEET_OUT)/source.txt; \
	for plot in $(DATASHEET_PLOTS); do \
		echo "plot $$plot"; \
		$(PYTHON) doc/plots/$$plot.py --run $(DATASHEET_OUT) || exit 1; \
	done; \
	echo "plot model_error, from the last make sweep"; \
	$(PYTHON) doc/plots/model_error.py --run $(SWEEP_OUT) || exit 1; \
	echo "== make datasheet took $$(( $$(date +%s) - start )) s"; \
	if [ $$status -ne 0 ]; then echo "signoff sim exited with status $$status"; exit $$status; fi
