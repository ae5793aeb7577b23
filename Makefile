PDK_ROOT ?= /opt/pdk
export PDK_ROOT

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := alc_bank gates residue_amp residue_stage
LAYOUTS := $(CELLS:%=build/gds/%.gds)
LEAVES := layout/build.tcl layout/draw.tcl layout/unit_cap.tcl layout/switch.tcl layout/channels.tcl
ROWS := layout/rows.tcl layout/devices.tcl layout/ring.tcl layout/netlist.tcl

# Each stage prints its time, for the CI budget.
stage = start=$$(date +%s); $(2); status=$$?; echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all layout check check-ring run-tests forms-tests forms robust-tests robust mc tables plots parasitics gating noise-breakdown boosters size netlist predict compare headroom clean

all: layout
	signoff run signoff/residue.toml

layout: $(LAYOUTS)

build/gds/gates.gds: cells/gates.spice $(ROWS)
build/gds/residue_amp.gds: cells/residue_amp.spice layout/amp_half.tcl $(ROWS)
build/gds/residue_stage.gds: build/gds/alc_bank.gds build/gds/gates.gds build/gds/residue_amp.gds

build/gds/%.gds: layout/%.tcl $(LEAVES)
	@mkdir -p build/mag build/gds
	cd build/mag && CELL=$* GDS_DIR=../gds magic -dnull -noconsole -rcfile $(MAGICRC) \
		../../layout/build.tcl </dev/null >$*.log 2>&1 || { tail -n 20 $*.log; exit 1; }

check:
	@$(call stage,unit tests,tclsh tests/all.tcl unit)
	@$(call stage,gm/ID table,tclsh tests/all.tcl table)
	@$(call stage,second opinions,tclsh tests/all.tcl sim)
	@$(call stage,python checks,python3 tests/python/all.py)
	@$(call stage,sizing,tclsh tests/all.tcl sizing)
	@$(call stage,layouts,$(MAKE) --no-print-directory layout)
	@$(call stage,layout checks,tclsh tests/all.tcl layout)
	@$(call stage,ring check,$(MAKE) --no-print-directory check-ring)
	@$(call stage,signoff,signoff run signoff/residue.toml)
	@$(call stage,run tests,$(MAKE) --no-print-directory -j2 run-tests forms-tests robust-tests)
	@$(call stage,predictions,bin/bazis predict)
	@$(call stage,compare,bin/bazis compare)
	@echo "signoff/pending:"
	@cat signoff/pending

check-ring: build/gds/residue_amp.gds
	@mkdir -p build/ring
	cd build/ring && RING_CELL=residue_amp RING_LAYOUT=../gds/residue_amp.gds RING_WORK=. \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/check_ring.tcl </dev/null

# The tests that read the sign-off run, and beside them the settle and
# s_swing benches against their two-run forms on the schematic at tt. A run
# of make forms that misses a row still leaves its log, which the tests
# read, so its exit status is not used.
run-tests:
	tclsh tests/all.tcl run

forms-tests: forms
	tclsh tests/all.tcl forms

FORMS := settle settle_two_runs s_swing s_swing_two_runs

forms: $(FORMS:%=forms-%)

forms-%:
	@mkdir -p build/forms
	-signoff sim tests/cases/bench/forms.toml $* --corner tt --schematic >build/forms/$*.log 2>&1

# The order bench on the schematic at tt with a deliberate delay planted in
# a copy of the project. A run that misses a row still leaves its log,
# which the tests read, so its exit status is not used.
robust-tests: robust
	tclsh tests/all.tcl robust

ROBUST := role_delay load_delay

robust: $(ROBUST:%=robust-%)

robust-%:
	@rm -rf build/robust/$* && mkdir -p build/robust/$*
	@cp -r bazis benches cells signoff build/robust/$*/
	@patch -s -p1 -d build/robust/$* <tests/cases/gating/$*.patch
	-cd build/robust/$* && signoff sim signoff/residue.toml gating --corner tt --schematic >../$*.log 2>&1

mc:
	@echo "make mc: the coupling bench is not built yet (signoff/pending)"; exit 1

tables:
	@$(call stage,tables,bin/bazis gmid)

parasitics:
	bin/bazis parasitics

gating:
	bin/bazis gating

# The operating points of the boosters on the schematic at the five corners,
# which the amplifier model reads
boosters:
	signoff sim signoff/residue.toml openloop --schematic
	bin/bazis boosters

# The noise of each device of the stage on the schematic, by role, at the
# five corners
noise-breakdown:
	signoff sim signoff/residue.toml noise --schematic
	bin/bazis noise

size:
	bin/bazis size

netlist:
	bin/bazis netlist

predict:
	bin/bazis predict

compare:
	bin/bazis compare

headroom:
	signoff sim signoff/residue.toml openloop --schematic
	bin/bazis headroom --run build/signoff/residue.sim.openloop/spec/openloop

plots:
	cd doc/gmid && gnuplot plots.gp
	tclsh doc/gmid/figures.tcl

clean:
	rm -rf build
