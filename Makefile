# goanna-tiles: layouts, netlists and the hand analysis into build/, the tests and the sign-off.
# Needs PDK_ROOT, Magic 8.3, ngspice 45, tclsh with tcllib and tcltest, and `signoff`.

PDK      := ihp-sg13g2
export PDK
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
GENCELLS  = mirror_n_124 mirror_p_ota mirror_p_bias mirror_n_bias stack_n chargepump cap_2x2 cap_4x4 cap_int res_ref varactor
# the block netlists: schematics only, not drawn yet
BLOCKS    = stack_n_ota1 stack_n_ota4 mirror_n_comb ota_cb ota_cb7 ota_vc bias dac biquad
CELLS     = pair_id_n pair_cc_n pair_id_p pair_cc_p guard_ring pair_id_n_min pair_cc_p_min $(GENCELLS)
GDS       = $(CELLS:%=build/gds/%.gds)
SCHEMS    = $(CELLS:%=cells/%.spice) $(BLOCKS:%=cells/%.spice)
GENSCHEMS = $(GENCELLS:%=cells/%.spice) $(BLOCKS:%=cells/%.spice)
CONFIG    = signoff/biquad.toml
# the cores to use; signoff sets OMP_NUM_THREADS to 1 in its runs and its faults' builds
JOBS     ?= $(shell env -u OMP_NUM_THREADS nproc)

.PHONY: all build layout netlists nodesets nodesets-vcm power-ups calibrate cal signoff test clean limits check-env check-layout techfit sizes drawn

all: build signoff

build: layout netlists check-layout power-ups calibrate

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it names the folder of the process kits"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for $(PDK) under PDK_ROOT ($(MAGICRC))"; exit 1; }

layout: build/gds/.built

build/gds/.built: $(wildcard layout/*.tcl) design/sizes.tcl | check-env
	@mkdir -p build/gds
	$(MAGIC) layout/build.tcl > build/layout.log 2>&1 || { grep -A12 'LAYOUT ERROR' build/layout.log; exit 1; }
	@grep '^LAYOUT' build/layout.log
	@for c in $(CELLS); do test -s build/gds/$$c.gds || { echo "layout: build/gds/$$c.gds was not written"; exit 1; }; done
	@touch $@

netlists: build/netlists/.checked

# the filter's working point at every corner, code 7: a power-up a corner, written as the
# nodeset from which the filter's benches start Newton (build/op/); the trim bench walks from
# it to the other codes
nodesets: build/op/.built

build/op/.built: cells/biquad.spice benches/powerup.sp benches/nodeset.tcl benches/run.tcl benches/prove.tcl \
		benches/corner.tcl signoff/biquad.limits.toml design/sizes.tcl | check-env
	tclsh benches/nodeset.tcl -circuit filter -netlist cells/biquad.spice -corners all -code 7 -jobs $(JOBS)
	@touch $@

# the power-up at the low end of vcm that the project's own rows hold (signoff/biquad.toml):
# vcm and vctrl at 0.5 V at the slow corners, each at its code in cal/codes.csv, from which
# the vcm_end bench walks to the code nearest 20 Hz there
nodesets-vcm: build/op/.built-vcm

build/op/.built-vcm: cells/biquad.spice benches/powerup.sp benches/nodeset.tcl benches/run.tcl benches/prove.tcl \
		benches/corner.tcl signoff/biquad.limits.toml design/sizes.tcl cal/codes.csv | check-env
	tclsh benches/nodeset.tcl -circuit filter -netlist cells/biquad.spice -corners ss_slowrc_0c,ss_slowrc_70c -code cal \
		-set vcm=0.5 -set vctrl=0.5 -jobs 2
	@touch $@

# both sets of power-ups at once
power-ups:
	$(MAKE) --no-print-directory -j2 nodesets nodesets-vcm

# the calibration: the trim bench at every corner (signoff sim), the code nearest 20 Hz at
# each (build/cal/codes.csv, which signoff compares with the committed cal/codes.csv) and the
# trim's op at every code as its nodeset (build/op/)
calibrate: build/cal/.built

build/cal/.built: build/op/.built benches/calibrate.tcl benches/trim.sp benches/trim_code.sp $(CONFIG)
	tclsh benches/calibrate.tcl
	@touch $@

# the committed table, after a change that moves fc: make calibrate cal, then commit
cal: calibrate
	cp build/cal/codes.csv cal/codes.csv

# each built cell's box beside its schematic's gate areas (design/drawn.csv, committed)
drawn: layout $(GENSCHEMS)
	tclsh design/drawn.tcl

# the generated schematics are committed; remade when the sizes or the generator change
$(GENSCHEMS) &: design/sizes.tcl cells/netlist.tcl
	tclsh cells/netlist.tcl $(GENCELLS) $(BLOCKS)

build/netlists/.checked: $(SCHEMS) cells/netcheck.tcl | check-env
	tclsh cells/netcheck.tcl $(SCHEMS)
	@touch $@

check-layout: layout
	@mkdir -p build/layout_check
	@$(MAGIC) checks/layout_check.tcl < /dev/null > build/layout_check/run.log 2>&1; s=$$?; \
	  grep -E '^(PASS|FAIL) |^[0-9]+ passed, [0-9]+ failed$$' build/layout_check/run.log; \
	  if ! tail -n 5 build/layout_check/run.log | grep -qE '^[0-9]+ passed, [0-9]+ failed$$'; then \
	    echo "check-layout: Magic ended without its count line:"; tail -n 20 build/layout_check/run.log; exit 1; fi; \
	  exit $$s

signoff: layout netlists power-ups calibrate
	signoff run $(CONFIG)

test: layout netlists check-layout power-ups calibrate
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

# the hand analysis: the technology fit and the sizes, both committed and generated
techfit: check-env
	tclsh design/fit.tcl

sizes:
	tclsh design/size.tcl

# the locked specification's copy: a developer's step, which signoff compares in CI
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
