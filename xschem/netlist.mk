SKY130_NETLIST_MK := $(lastword $(MAKEFILE_LIST))

XSCHEM ?= xschem
XSCHEM_RC := xschem/xschemrc
XSCHEM_KIT_RC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT

SKY130_CELLS := read_stage gm cas_stack
SKY130_BENCHES := op ac noise psrr startup
SKY130_CELL_VIEWS := $(foreach cell,$(SKY130_CELLS),xschem/sky130/$(cell).sch xschem/sky130/$(cell).sym)
SKY130_NETLIST := build/sky130/read_stage.spice
SKY130_BENCH_NETLISTS := $(SKY130_BENCHES:%=build/sky130/tb/%.spice)

.PHONY: netlists-sky130
netlists-sky130: $(SKY130_NETLIST) $(SKY130_BENCH_NETLISTS)

# Each run gets its own empty HOME and temporary folder, because parallel
# runs collide on xschem's temporary names and a user's own ~/.xschem could
# change the netlist.
# Under -q a symbol that xschem cannot find leaves only a comment in the
# netlist, so the netlist itself is searched for it.
# $(1) schematic, $(2) netlist, $(3) extra Tcl
define xschem_netlist
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEM_KIT_RC)" || { echo "missing $(XSCHEM_KIT_RC)" >&2; exit 1; }
	@mkdir -p $(dir $(2))
	@rm -f $(2) $(2).new
	@home=$$(mktemp -d) && mkdir "$$home/.xschem" && \
	HOME="$$home" $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl "set undo_type memory; set bespice_listen_port {}; set XSCHEM_TMP_DIR $$home; $(3)" \
	  -o $(abspath $(dir $(2))) -N $(notdir $(2)).new $(1) > $(2).log 2>&1; \
	status=$$?; rm -rf "$$home"; \
	if [ $$status -ne 0 ]; then cat $(2).log >&2; rm -f $(2).new; echo "xschem failed on $(1) (exit $$status)" >&2; exit 1; fi
	@test -s $(2).new || { cat $(2).log >&2; echo "xschem wrote no netlist for $(1)" >&2; exit 1; }
	@if grep -i 'symbol not found\|not found:\|error' $(2).log >&2; then \
	  echo "xschem reported errors on $(1), see $(2).log" >&2; rm -f $(2).new; exit 1; fi
	@if grep 'IS MISSING' $(2).new >&2; then \
	  echo "xschem found no symbol for an instance of $(1)" >&2; rm -f $(2).new; exit 1; fi
endef

# $(1) netlist, $(2) pattern that must appear in it
define netlist_holds
	@grep -q '$(2)' $(1).new || { echo "$(1): no line matching '$(2)'" >&2; rm -f $(1).new; exit 1; }
endef

$(SKY130_NETLIST): $(SKY130_CELL_VIEWS) $(XSCHEM_RC) $(SKY130_NETLIST_MK)
	$(call xschem_netlist,xschem/sky130/read_stage.sch,$@,set top_is_subckt 1)
	$(call netlist_holds,$@,^\.subckt read_stage VDD VSS SENSE IDAC IBIAS OUTP OUTN$$)
	$(call netlist_holds,$@,^\.subckt gm VDD VSS INP INN OUT$$)
	$(call netlist_holds,$@,^\.subckt cas_stack VDD VSS IBIAS CAS$$)
	@mv $@.new $@

# Sign-off supplies models, vdd and temperature, so a bench must not.
$(SKY130_BENCH_NETLISTS): build/sky130/tb/%.spice: tb/sky130/%.sch $(SKY130_CELL_VIEWS) $(XSCHEM_RC) $(SKY130_NETLIST_MK)
	$(call xschem_netlist,$<,$@,)
	$(call netlist_holds,$@,^xdut vdd 0 sense idac ibias outp outn read_stage$$)
	$(call netlist_holds,$@,^\.subckt read_stage )
	$(call netlist_holds,$@,^\.control)
	@if grep -in '^ *\.\(lib\|inc\|include\|temp\)\b\|^ *\.param.*\bvdd *=' $@.new >&2; then \
	  echo "$@: models, .temp or vdd are set in the deck" >&2; rm -f $@.new; exit 1; fi
	@mv $@.new $@
