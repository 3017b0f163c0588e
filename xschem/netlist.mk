NETLIST_MK := $(lastword $(MAKEFILE_LIST))

export PDK_ROOT

KITS := sky130 sg13g2
CELLS := read_stage gm cas_stack
BENCHES := op ac noise psrr startup

# xschem/sg13g2 holds its own rc, which tb/sg13g2 shares
XSCHEM_RC_sky130 := xschem/xschemrc
XSCHEM_RC_sg13g2 := xschem/sg13g2/xschemrc

.PHONY: netlists
netlists: $(KITS:%=netlists-%)

# bomsen/schematic.py runs xschem with its own HOME and checks the log and the netlist.
# $(1) schematic, $(2) netlist, $(3) extra options
define xschem_netlist
	@rm -f $(2)
	@$(PYTHON) -m bomsen.schematic $(1) $(2).new $(3)
endef

# $(1) netlist, $(2) pattern that must appear in it
define netlist_holds
	@grep -q '$(2)' $(1).new || { echo "$(1): no line matching '$(2)'" >&2; rm -f $(1).new; exit 1; }
endef

cell_views = $(foreach cell,$(CELLS),xschem/$(1)/$(cell).sch xschem/$(1)/$(cell).sym)

# RULES OF ONE KIT
# $(1) kit. Text that the recipe must see as $ is written $$ here, and an end-of-line anchor $$$$.
define kit_netlists
.PHONY: netlists-$(1)
netlists-$(1): build/$(1)/read_stage.spice $(BENCHES:%=build/$(1)/tb/%.spice)

build/$(1)/read_stage.spice: $(call cell_views,$(1)) $(XSCHEM_RC_$(1)) $(NETLIST_MK) | $(VENV)/.installed
	$$(call xschem_netlist,xschem/$(1)/read_stage.sch,$$@,--top-is-subckt)
	$$(call netlist_holds,$$@,^\.subckt read_stage VDD VSS SENSE IDAC IBIAS OUTP OUTN$$$$)
	$$(call netlist_holds,$$@,^\.subckt gm VDD VSS INP INN OUT$$$$)
	$$(call netlist_holds,$$@,^\.subckt cas_stack VDD VSS IBIAS CAS$$$$)
	@mv $$@.new $$@

# Sign-off supplies models, vdd and temperature, so a bench must not.
$(BENCHES:%=build/$(1)/tb/%.spice): build/$(1)/tb/%.spice: tb/$(1)/%.sch $(call cell_views,$(1)) $(XSCHEM_RC_$(1)) $(NETLIST_MK) | $(VENV)/.installed
	$$(call xschem_netlist,$$<,$$@,)
	$$(call netlist_holds,$$@,^xdut vdd 0 sense idac ibias outp outn read_stage$$$$)
	$$(call netlist_holds,$$@,^\.subckt read_stage )
	$$(call netlist_holds,$$@,^\.control)
	@if grep -in '^ *\.\(lib\|inc\|include\|temp\)\b\|^ *\.param.*\bvdd *=' $$@.new >&2; then \
	  echo "$$@: models, .temp or vdd are set in the deck" >&2; rm -f $$@.new; exit 1; fi
	@mv $$@.new $$@
endef

$(foreach kit,$(KITS),$(eval $(call kit_netlists,$(kit))))
