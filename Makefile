SHELL := /bin/bash

# The kit's xschemrc and .spiceinit build their paths from PDK, which can name
# another kit in the caller's environment.
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard circuits/*.sch)
NETLISTS := $(patsubst circuits/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlist layout extract rules test signoff check plots records model-records clean

# FUNCTION BENCH AT TT
# Prints VREF and the bench's figures in both ranges, on the drawn cells as
# extracted, so the layouts and the core's extraction are built first.
all: netlist layout extract
	signoff sim signoff/clovref.toml function --corner tt

# WHAT CI RUNS
test:
	python3 -m pytest -q tests

# The four configurations run at once, so that the small ones fill the cores
# that the long one leaves idle. Each log is printed when all are done, and
# the target fails if any run failed or left no status.
CONFIGS := core periphery clovref macro

signoff: netlist layout extract
	@mkdir -p build
	@rm -f $(CONFIGS:%=build/signoff-%.status)
	@for config in $(CONFIGS); do \
		{ signoff run signoff/$$config.toml > build/signoff-$$config.log 2>&1; \
		  echo $$? > build/signoff-$$config.status; } & \
	done; wait
	@status=0; \
	for config in $(CONFIGS); do \
		cat build/signoff-$$config.log; \
		test "$$(cat build/signoff-$$config.status 2>/dev/null)" = 0 || status=1; \
	done; \
	exit $$status

check: netlist layout extract rules test signoff

# DRAWN CELLS
# Magic draws each cell from its script in build/layout; the GDS stays there.
# The top reads the two cells' GDS and writes the macro's GDS and LEF.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile "$(MAGICRC)"

layout: build/layout/core.gds build/layout/periphery.gds build/layout/clovref.gds

build/layout/clovref.gds: build/layout/core.gds build/layout/periphery.gds
build/layout/clovref.lef: build/layout/clovref.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	cd $(@D) && $(MAGIC) "$(CURDIR)/$<" < /dev/null > $*.log 2>&1 \
		|| { tail -n 30 $*.log >&2; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# SPACE BESIDE WIDE LINES
# The kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR, measured on the three cells by
# the project's own script: signoff's DRC runs the kit's deck, whose rules for
# them find no space in a cell that breaks them.
rules: layout
	$${PYTHON_EXE:-python3} layout/wide_space.py build/layout/core.gds \
		build/layout/periphery.gds build/layout/clovref.gds

# EXTRACTED CORE FOR SIMULATION
# Magic's netlist of the drawn core, changed in two ways for ngspice. Every
# npn13G2 gets selft=0 as on the schematic, because the kit's default
# self-heating node stops the power-up operating point. The dummy npn13G2,
# whose four terminals are all on VSS, are left out: they carry nothing, and
# their internal nodes made the matrix singular in about a third of the
# mismatch samples. Their count is checked against the layout's ring.
DUMMY_NPN := 72

extract: build/extracted/core_sim.spice

build/extracted/core_sim.spice: build/layout/core.gds $(NETLISTS) circuits/core.spice
	signoff extract -D core_netlist= signoff/core.toml core
	@dummies=$$(grep -c '^X[0-9]* VSS VSS VSS VSS npn13g2 ' build/extracted/core.spice); \
		test "$$dummies" = $(DUMMY_NPN) || { echo "$@: $$dummies dummy npn13g2, expected $(DUMMY_NPN)" >&2; exit 1; }
	sed -e '/^X[0-9]* VSS VSS VSS VSS npn13g2 /d' -e '/ npn13g2 /s/$$/ selft=0/' \
		build/extracted/core.spice > $@.tmp
	@test "$$(grep -c ' npn13g2 .*selft=0$$' $@.tmp)" = 160 || { echo "$@: expected 160 npn13g2" >&2; exit 1; }
	@mv $@.tmp $@

# RECORDED SWEEPS
# Long runs outside CI; each writes its figures under doc/records/.
records: netlist layout extract
	bash doc/records/record.sh

# The model's TC and 0.1 to 10 Hz noise, from parameter files that the model
# bench fits at each corner (about 15 min).
model-records: netlist layout extract
	bash doc/records/record.sh model_tc model_noise

# DATASHEET CURVES
# Needs matplotlib. The runs are left in build/plots; the drawn core and the
# macro are rendered with KLayout's Python module. Both tc runs hold 3.3 V. The 30
# mismatch samples of the tc_mismatch row, drawn with signoff's fixed seeds,
# run at tt alone, because --corner would also draw them at each corner it
# names (about 25 min on 3 cores).
PLOTS_JOBS := 3

plots: netlist layout extract
	$${PYTHON_EXE:-python3} doc/render_layout.py build/layout/core.gds doc/core_layout.png
	$${PYTHON_EXE:-python3} doc/render_layout.py build/layout/clovref.gds doc/macro_layout.png
	signoff sim signoff/clovref.toml function restart --corner tt -j $(PLOTS_JOBS) --out build/plots/tt
	signoff sim signoff/clovref.toml function --corner tt --at cload=2p,20p -j $(PLOTS_JOBS) --out build/plots/cload
	signoff sim signoff/clovref.toml noise psrr --corner tt,slow,fast -j $(PLOTS_JOBS) --out build/plots/corners
	signoff sim signoff/clovref.toml tc --corner tt --at vdd=3.3 --samples 30 -j $(PLOTS_JOBS) --out build/plots/tc
	signoff sim signoff/clovref.toml tc --corner slow,fast --at vdd=3.3 --samples 0 -j $(PLOTS_JOBS) --out build/plots/tc_corners
	python3 doc/plots.py build/plots doc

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
