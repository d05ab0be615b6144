SHELL := /bin/bash
CELLS := tsd_bias tsd_comp tsd_core
NETLIST_DIR := build/netlist
XSCHEM_DIR := $(NETLIST_DIR)/xschem
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := $(shell sed -n '/^\[\[corner\]\]/,/^name/s/^name = "\(.*\)"/\1/p' signoff/tsd.limits.toml)
SIGNOFF_SIM := signoff sim signoff/tsd.toml

.PHONY: netlist layout extracted rules pex crossings typ corners corner-name mc model trim datasheet gummel unit test clean
.DELETE_ON_ERROR:

netlist: $(CELLS:%=$(NETLIST_DIR)/%.spice) $(NETLIST_DIR)/tsd_core_lvs.spice

# the drawn core holds the comparator, so its LVS schematic carries both subcircuits
$(NETLIST_DIR)/tsd_core_lvs.spice: $(NETLIST_DIR)/tsd_core.spice $(NETLIST_DIR)/tsd_comp.spice
	cat $^ > $@

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS_DIR := build/gds

DRAWN := tsd_core tsd_bias

layout: $(DRAWN:%=$(GDS_DIR)/%.gds)

# magic draws a block from layout/CELL.tcl in a folder of its own
define magic_draw
	@rm -rf $(GDS_DIR)/magic/$(1) && mkdir -p $(GDS_DIR)/magic/$(1)
	cd $(GDS_DIR)/magic/$(1) && $(MAGIC) $(CURDIR)/layout/$(1).tcl </dev/null > magic.log 2>&1 \
	  || { tail -n 30 magic.log; echo "magic failed on $(1)" >&2; exit 1; }
	test -s $(GDS_DIR)/magic/$(1)/$(1).gds || { tail -n 30 $(GDS_DIR)/magic/$(1)/magic.log; echo "magic wrote no $(1).gds" >&2; exit 1; }
endef

# magic writes rppd without its EXTBlock layer, which extblock.py adds
$(GDS_DIR)/tsd_core.gds: layout/tsd_core.tcl layout/draw.tcl layout/extblock.py
	$(call magic_draw,tsd_core)
	python3 layout/extblock.py $(GDS_DIR)/magic/tsd_core/tsd_core.gds $@

# the bias core holds no rppd, so magic's GDS is taken as it is
$(GDS_DIR)/tsd_bias.gds: layout/tsd_bias.tcl layout/draw.tcl
	$(call magic_draw,tsd_bias)
	cp $(GDS_DIR)/magic/tsd_bias/tsd_bias.gds $@

# the project's extractions of the drawn blocks, which the configurations simulate: signoff's
# own (Magic's), with the schematic's selft=0 on each npn13G2 unit. signoff extract copies a
# configuration's own extracted netlist where it names one, so that entry is emptied here
PEX := $(DRAWN:%=build/pex/%.spice)
extracted: $(PEX)

build/pex/%.spice: $(GDS_DIR)/%.gds layout/selft.py meas/netlist.py
	signoff extract -D extracted= signoff/$*.toml $*
	python3 layout/selft.py build/extracted/$*.spice $@

build/pex/tsd_core.spice: $(NETLIST_DIR)/tsd_core_lvs.spice
build/pex/tsd_bias.spice: $(NETLIST_DIR)/tsd_bias.spice

SIMULATED := both blocks extracted

typ: netlist extracted
	$(SIGNOFF_SIM) sweep --corner tt --samples 0
	@echo "figures above: $(SIMULATED), bench sweep at corner tt, run in build/signoff/tsd.sim.sweep/spec/sweep/tt"

corners: corner-name
	@$(MAKE) --no-print-directory netlist extracted
	$(SIGNOFF_SIM) sweep --corner $(CORNER) --samples 0
	@echo "figures above: $(SIMULATED), bench sweep at corner $(CORNER), run in build/signoff/tsd.sim.sweep/spec/sweep/$(CORNER)"

corner-name:
	@test -n "$(filter $(CORNER),$(CORNERS))" && test "$(words $(CORNER))" = 1 \
	  || { echo "unknown corner '$(CORNER)'; choose CORNER= one of: $(CORNERS)" >&2; exit 2; }

# J= limits the cores, so that other work can share the machine. the trips over 200 seeds and
# each block's share of their sigma are committed under doc/mc
SHARE_SEEDS := 100
mc: netlist extracted
	$(SIGNOFF_SIM) trip --corner tt --samples 200 $(if $(J),-j $(J))
	python3 -m meas.mc build/signoff/tsd.sim.trip/spec/trip tt 200 --record doc/mc/trip_tt.csv
	@echo "figures above: $(SIMULATED), bench trip at corner tt, 200 fixed mismatch seeds, runs in build/signoff/tsd.sim.trip/spec/trip"
	$(SIGNOFF_SIM) model --corner tt
	python3 -m model.shares build/signoff/tsd.sim.model/spec/model/tt $(SHARE_SEEDS) -j $(or $(J),8) \
	  --record doc/mc/shares.csv --transistors doc/mc/trip_tt.csv
	@echo "shares above: model block runs at corner tt, seeds 1 to $(SHARE_SEEDS), $(SIMULATED), runs in build/signoff/tsd.sim.model/spec/model/tt/mismatch"

# once outside CI, J= limiting the cores: the trips of every trim code at tt, and the production
# search at the crossings and with Q2's leakage doubled at tt and fast, recorded under doc/trim
TRIM_CODES := $(shell seq -s, -32 31)
trim: netlist extracted
	$(SIGNOFF_SIM) trim_codes --corner tt --at code=$(TRIM_CODES) $(if $(J),-j $(J))
	$(SIGNOFF_SIM) trim_leak --corner tt,fast --samples 0 $(if $(J),-j $(J))
	signoff sim benches/crossings.toml trim --samples 0 $(if $(J),-j $(J))
	python3 -m meas.trim_record build/signoff/tsd.sim.trim_codes/spec/trim_codes tt \
	  build/signoff/crossings.sim.trim/spec/trim build/signoff/tsd.sim.trim_leak/spec/trim_leak \
	  --record doc/trim/codes.csv doc/trim/search.csv
	@echo "figures above: $(SIMULATED), bench trim_codes at tt, trim_leak at tt and fast, trim at the crossings, runs in build/signoff"

# the model's block runs and the transistors' trip at one corner
model: netlist extracted
	$(SIGNOFF_SIM) model --corner $(or $(CORNER),tt)
	@echo "figures above: model from block runs and bench trip's transistors, $(SIMULATED), corner $(or $(CORNER),tt), run in build/signoff/tsd.sim.model/spec/model"

# a sign-off run of each configuration, where none is in build/ yet; its model bench fits the
# model at every corner
build/signoff/%/report.json:
	$(MAKE) --no-print-directory netlist layout extracted
	signoff run signoff/$*.toml

datasheet: $(CONFIGS:signoff/%.toml=build/signoff/%/report.json)
	python3 doc/datasheet.py

# bench trip at tt on both extractions
pex: netlist extracted
	$(SIGNOFF_SIM) trip --corner tt --samples 0
	@echo "figures above: $(SIMULATED), bench trip at corner tt, netlists in $(PEX)"

# the project's own measure of two of the kit's layout rules
rules: layout
	@for cell in $(DRAWN); do \
	  python3 layout/check_latchup.py $(GDS_DIR)/$$cell.gds $$cell || exit 1; \
	  python3 layout/check_wide_metal.py $(GDS_DIR)/$$cell.gds $$cell || exit 1; \
	done

# once outside CI: the shortest benches where the ranges pull against each other, J= limiting
# the cores. doc/crossings.csv is written whatever the verdict, and names it, and the target
# still fails where signoff does
crossings: netlist layout extracted
	signoff run benches/crossings.toml $(if $(J),-j $(J)); status=$$?; \
	python3 -m meas.crossings build/signoff/crossings benches/crossings.toml --record doc/crossings.csv \
	  && exit $$status

gummel:
	$(SIGNOFF_SIM) gummel --corner tt

unit:
	python3 -m pytest -q tests

# every configuration runs whole, all at once so that the small ones fill the cores the main
# one leaves idle; signoff exits non-zero on SIGNOFF FAIL or ERROR
test: netlist layout extracted unit rules
	@for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  { signoff run $$config > $$log 2>&1; echo $$? > $$log.status; } & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "== signoff run $$config"; cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last" >&2; failed=1;; esac; \
	  test "$$(cat $$log.status)" = 0 || failed=1; \
	done; \
	test $$failed = 0
	@echo "== signoff/pending"
	@cat signoff/pending

$(NETLIST_DIR)/tsd_core.spice: xschem/tsd_comp.sym

# xschem exits with 10 on an ERC error, but a missing symbol only leaves a
# comment in the netlist and a line in the log, so both are searched. It also
# appends the .subckt of every child and a .end: only the cell's own is kept.
$(NETLIST_DIR)/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc Makefile
	@mkdir -p $(HOME)/.xschem $(XSCHEM_DIR)
	@rm -f $(XSCHEM_DIR)/$*.spice $(XSCHEM_DIR)/$*.log
	$(XSCHEM) -o $(CURDIR)/$(XSCHEM_DIR) -N $*.spice -l $(CURDIR)/$(XSCHEM_DIR)/$*.log xschem/$*.sch </dev/null \
	  || { cat $(XSCHEM_DIR)/$*.log; echo "xschem failed on $*" >&2; exit 1; }
	@if grep -qi 'error\|not found' $(XSCHEM_DIR)/$*.log || grep -q 'IS MISSING' $(XSCHEM_DIR)/$*.spice; then \
	  cat $(XSCHEM_DIR)/$*.log; grep 'IS MISSING' $(XSCHEM_DIR)/$*.spice; \
	  echo "xschem reported a problem in $*" >&2; exit 1; fi
	@awk -v cell=$* ' \
	  tolower($$1) == ".subckt" && $$2 == cell { keep = 1; found++ } \
	  keep { print } \
	  keep && tolower($$1) == ".ends" { keep = 0; closed++ } \
	  END { exit !(found == 1 && closed == 1) }' $(XSCHEM_DIR)/$*.spice > $@ \
	  || { echo "no complete .subckt $* in $(XSCHEM_DIR)/$*.spice" >&2; rm -f $@; exit 1; }

clean:
	rm -rf $(NETLIST_DIR)
