PDK_ROOT ?= /opt/pdk
KIT ?= sky130A
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
OUT ?= build/schematic/xschem

# port order of each slice, which the .subckt line must repeat
PORTS_buf := A A_N Y Y_N PC VDD VSS
PORTS_pfal_and2 := A A_N B B_N Y Y_N PC VDD VSS

ifeq ($(strip $(SLICE)),)
$(error SLICE is not set (make -f schematics/netlist.mk SLICE=buf OUT=DIR))
endif

PORTS := $(PORTS_$(SLICE))
SCHEMATIC := schematics/$(SLICE).sch
SYMBOL := schematics/$(SLICE).sym
NETLIST := $(OUT)/$(SLICE).spice
WORK := $(OUT)/.$(SLICE).work

.PHONY: netlist
.DELETE_ON_ERROR:

netlist: $(NETLIST)

# xschem runs with a HOME of its own. Without a .xschem folder there it can
# exit 1 and write nothing, and runs that share one can disturb each other.
$(NETLIST): $(SCHEMATIC) $(SYMBOL) schematics/netlist.mk
	@test -n "$(PORTS)" || { echo "netlist.mk: no port order for slice $(SLICE)" >&2; exit 1; }
	@command -v $(XSCHEM) >/dev/null || { echo "netlist.mk: $(XSCHEM) not found" >&2; exit 1; }
	@test -f $(XSCHEMRC) || { echo "netlist.mk: no xschemrc at $(XSCHEMRC)" >&2; exit 1; }
	rm -rf $(WORK) $@
	mkdir -p $(WORK)/home/.xschem
	HOME=$(abspath $(WORK)/home) PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o $(abspath $(WORK)) $(abspath $(SCHEMATIC)) > $(WORK)/xschem.log 2>&1 \
	  || { cat $(WORK)/xschem.log >&2; echo "netlist.mk: xschem failed on $(SCHEMATIC)" >&2; exit 1; }

# netlist checks
	@test -s $(WORK)/$(SLICE).spice \
	  || { cat $(WORK)/xschem.log >&2; echo "netlist.mk: xschem wrote no netlist for $(SLICE)" >&2; exit 1; }
	@! grep -n 'IS MISSING' $(WORK)/$(SLICE).spice \
	  || { echo "netlist.mk: $(SLICE) has instances without a symbol" >&2; exit 1; }
	@subckt="$$(awk 'tolower($$1) == ".subckt" { $$1 = $$1; print; exit }' $(WORK)/$(SLICE).spice)"; \
	  test "$$subckt" = ".subckt $(SLICE) $(PORTS)" \
	  || { echo "netlist.mk: $(SLICE) subckt line is '$$subckt', expected '.subckt $(SLICE) $(PORTS)'" >&2; exit 1; }
	@grep -qi '^\.ends' $(WORK)/$(SLICE).spice \
	  || { echo "netlist.mk: $(SLICE) netlist has no .ends" >&2; exit 1; }

	mv $(WORK)/$(SLICE).spice $@
	rm -rf $(WORK)
