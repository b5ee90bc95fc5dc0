# goanna-tiles: build every layout and netlist into build/, test, and sign off.
#   make          layouts, netlist checks, then the sign-off
#   make test     the project's tests, then `signoff run signoff/biquad.toml`, then the
#                 pending list
#   make sizes    the hand analysis: design/sizes.tcl and its budgets (make techfit: the fit)
# Needs PDK_ROOT (the process kits' folder), Magic 8.3, ngspice 45, tclsh with tcllib and
# tcltest, and the sign-off command `signoff`.

PDK      := ihp-sg13g2
export PDK
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC     = magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS     = pair_id_n pair_cc_n pair_id_p pair_cc_p guard_ring pair_id_n_min pair_cc_p_min
GDS       = $(CELLS:%=build/gds/%.gds)
SCHEMS    = $(CELLS:%=cells/%.spice)
CONFIG    = signoff/biquad.toml

.PHONY: all layout netlists signoff test clean limits check-env check-layout techfit sizes

all: layout netlists check-layout signoff

check-env:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: it names the folder of the process kits"; exit 1; }
	@test -f "$(MAGICRC)" || { echo "no Magic set-up for $(PDK) under PDK_ROOT ($(MAGICRC))"; exit 1; }

layout: build/gds/.built

build/gds/.built: $(wildcard layout/*.tcl) | check-env
	@mkdir -p build/gds
	$(MAGIC) layout/build.tcl > build/layout.log 2>&1 || { grep -A12 'LAYOUT ERROR' build/layout.log; exit 1; }
	@grep '^LAYOUT' build/layout.log
	@for c in $(CELLS); do test -s build/gds/$$c.gds || { echo "layout: build/gds/$$c.gds was not written"; exit 1; }; done
	@touch $@

netlists: build/netlists/.checked

build/netlists/.checked: $(SCHEMS) cells/netcheck.tcl | check-env
	tclsh cells/netcheck.tcl $(SCHEMS)
	@touch $@

# The layout check: guard rings, dummies and centroids of every built cell against
# layout/structure.tcl. Prints a line a cell and `N passed, N failed`; fails on any FAIL.
check-layout: layout
	@mkdir -p build/layout_check
	@$(MAGIC) checks/layout_check.tcl < /dev/null > build/layout_check/run.log 2>&1; s=$$?; \
	  grep -E '^(PASS|FAIL) |^[0-9]+ passed, [0-9]+ failed$$' build/layout_check/run.log; \
	  if ! tail -n 5 build/layout_check/run.log | grep -qE '^[0-9]+ passed, [0-9]+ failed$$'; then \
	    echo "check-layout: Magic ended without its count line:"; tail -n 20 build/layout_check/run.log; exit 1; fi; \
	  exit $$s

signoff: layout netlists
	signoff run $(CONFIG)

test: layout netlists check-layout
	tclsh tests/all.tcl
	signoff run $(CONFIG)
	@echo "== signoff/pending"
	@cat signoff/pending

# The hand analysis (build step 3). Both write committed, generated files: the technology fit
# (design/techfit.csv, from design/techfit.sp run at tt 27 C, ff 0 C, ff 70 C and ss 0 C)
# and the sizes (design/sizes.tcl, with the budgets printed; exit 1 when a budget fails that
# signoff/pending does not list). tests/techfit.test and tests/size.test check that a fresh
# run reproduces what is committed.
techfit: check-env
	tclsh design/fit.tcl

sizes:
	tclsh design/size.tcl

# The locked specification's copy (a developer's step; CI compares, through signoff).
limits:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
