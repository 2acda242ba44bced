# puktune build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RTL := rtl/tune_ctrl.sv rtl/tune_ctrl_cosim.sv

.PHONY: all netlists rtl tune check test signoff pending clean

all: netlists rtl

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

# Compile the tuning logic for d_cosim
rtl: build/rtl/tune_ctrl.vvp

build/rtl/tune_ctrl.vvp: $(RTL)
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

tune: all
	signoff sim signoff/puktune.toml tune --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/puktune.toml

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

clean:
	rm -rf build
