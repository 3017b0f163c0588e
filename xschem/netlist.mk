SKY130_NETLIST_MK := $(lastword $(MAKEFILE_LIST))

XSCHEM_RC := xschem/xschemrc
export PDK_ROOT

SKY130_CELLS := read_stage gm cas_stack
SKY130_BENCHES := op ac noise psrr startup
SKY130_CELL_VIEWS := $(foreach cell,$(SKY130_CELLS),xschem/sky130/$(cell).sch xschem/sky130/$(cell).sym)
SKY130_NETLIST := build/sky130/read_stage.spice
SKY130_BENCH_NETLISTS := $(SKY130_BENCHES:%=build/sky130/tb/%.spice)

.PHONY: netlists-sky130
netlists-sky130: $(SKY130_NETLIST) $(SKY130_BENCH_NETLISTS)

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

$(SKY130_NETLIST): $(SKY130_CELL_VIEWS) $(XSCHEM_RC) $(SKY130_NETLIST_MK) | $(VENV)/.installed
	$(call xschem_netlist,xschem/sky130/read_stage.sch,$@,--top-is-subckt)
	$(call netlist_holds,$@,^\.subckt read_stage VDD VSS SENSE IDAC IBIAS OUTP OUTN$$)
	$(call netlist_holds,$@,^\.subckt gm VDD VSS INP INN OUT$$)
	$(call netlist_holds,$@,^\.subckt cas_stack VDD VSS IBIAS CAS$$)
	@mv $@.new $@

# Sign-off supplies models, vdd and temperature, so a bench must not.
$(SKY130_BENCH_NETLISTS): build/sky130/tb/%.spice: tb/sky130/%.sch $(SKY130_CELL_VIEWS) $(XSCHEM_RC) $(SKY130_NETLIST_MK) | $(VENV)/.installed
	$(call xschem_netlist,$<,$@,)
	$(call netlist_holds,$@,^xdut vdd 0 sense idac ibias outp outn read_stage$$)
	$(call netlist_holds,$@,^\.subckt read_stage )
	$(call netlist_holds,$@,^\.control)
	@if grep -in '^ *\.\(lib\|inc\|include\|temp\)\b\|^ *\.param.*\bvdd *=' $@.new >&2; then \
	  echo "$@: models, .temp or vdd are set in the deck" >&2; rm -f $@.new; exit 1; fi
	@mv $@.new $@
