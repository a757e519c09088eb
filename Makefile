SHELL := /bin/bash

# The kit's xschemrc and .spiceinit build their paths from PDK, which can name
# another kit in the caller's environment.
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist test signoff check plots clean

# FUNCTION BENCH AT TT
# Prints VREF and the bench's figures in both ranges.
all: netlist
	signoff sim signoff/clovref.toml function --corner tt

# WHAT CI RUNS
test:
	python3 -m pytest -q tests

signoff: netlist
	@mkdir -p build
	signoff run signoff/clovref.toml 2>&1 | tee build/signoff.log; exit $${PIPESTATUS[0]}

check: netlist test signoff

# DATASHEET CURVES
# Needs matplotlib. The runs are left in build/plots.
plots: netlist
	signoff sim signoff/clovref.toml function tc --corner tt --out build/plots/tt
	signoff sim signoff/clovref.toml noise --corner tt,slow,fast --out build/plots/corners
	python3 doc/plots.py build/plots/tt/spec build/plots/corners/spec doc

netlist: $(NETLISTS)

# NETLIST ONE LEAF
# Each leaf is netlisted in a folder of its own so that parallel jobs share no
# file. xschem comments out the top .subckt and .ends and appends .end, which
# is undone here. It also exits 0 with a missing symbol, so that is caught too.
build/netlist/%.spice: circuits/%.sch
	@test -f "$(XSCHEMRC)" || { echo "$(XSCHEMRC) not found (is PDK_ROOT set?)" >&2; exit 1; }
	@mkdir -p "$(HOME)/.xschem" $(@D)
	@rm -rf $@.dir && mkdir $@.dir
	xschem -n -s -q -x --rcfile "$(XSCHEMRC)" --tcl 'set undo_type memory' \
		-o $@.dir -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@.dir/$*.spice || { echo "$<: no .subckt $* in the netlist" >&2; exit 1; }
	@grep -q '^\*\*\.ends' $@.dir/$*.spice || { echo "$<: no .ends in the netlist" >&2; exit 1; }
	@! grep -q 'IS MISSING' $@.dir/$*.spice || { echo "$<: missing symbol" >&2; exit 1; }
	@test "$$(tail -n 1 $@.dir/$*.spice)" = .end || { echo "$<: netlist cut short" >&2; exit 1; }
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		$@.dir/$*.spice > $@.tmp
	@mv $@.tmp $@ && rm -rf $@.dir

clean:
	rm -rf build
