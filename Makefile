PDK_ROOT ?= /opt/pdk
KIT ?= sky130A
TECHFILE ?= $(PDK_ROOT)/$(KIT)/libs.tech/magic/$(KIT).tech
BASE_PYTHON ?= python3
VENV ?= $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
CHMIG := PYTHONPATH=$(CURDIR)/src $(PYTHON) -m chmig
BUILD := build

SLICES := buf pfal_and2
SOURCE_CELLS := $(addsuffix __source,$(SLICES))
RELAXED_CELLS := $(addsuffix __relaxed,$(SLICES))
CELLS := $(SOURCE_CELLS) $(RELAXED_CELLS)

# the stacks of the template's [stacks] table; the base python reads it, because the venv may not exist yet
STACKS := $(addsuffix __source,$(shell $(BASE_PYTHON) -c 'import tomllib; \
  print(" ".join(tomllib.load(open("templates/source.toml", "rb")).get("stacks", {})))'))
ARRAYS := abut__source
STACK_GDS := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(STACKS)))
STACK_SCHEMATICS := $(addprefix $(BUILD)/schematic/,$(addsuffix .spice,$(STACKS)))
ARRAY_GDS := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(ARRAYS)))
ARRAY_SCHEMATICS := $(addprefix $(BUILD)/schematic/,$(addsuffix .spice,$(ARRAYS)))

SOURCE_GDS := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(SOURCE_CELLS)))
RELAXED_GDS := $(addprefix $(BUILD)/gds/,$(addsuffix .gds,$(RELAXED_CELLS)))
GDS := $(SOURCE_GDS) $(RELAXED_GDS)
SOURCE_SCHEMATICS := $(addprefix $(BUILD)/schematic/,$(addsuffix .spice,$(SOURCE_CELLS)))
RELAXED_SCHEMATICS := $(addprefix $(BUILD)/schematic/,$(addsuffix .spice,$(RELAXED_CELLS)))
SCHEMATICS := $(SOURCE_SCHEMATICS) $(RELAXED_SCHEMATICS)
SOURCE_LEFS := $(addprefix $(BUILD)/lef/,$(addsuffix .lef,$(SOURCE_CELLS)))
RELAXED_LEFS := $(addprefix $(BUILD)/lef/,$(addsuffix .lef,$(RELAXED_CELLS)))
LEFS := $(SOURCE_LEFS) $(RELAXED_LEFS)
RETARGET_REPORTS := $(addprefix $(BUILD)/reports/retarget/,$(addsuffix .md,$(RELAXED_CELLS)))
PITCH := $(BUILD)/reports/pitch.md
TABLES := $(BUILD)/rules/min_sc.json $(BUILD)/rules/min.json $(BUILD)/rules/layermap.json
RULE_SOURCES := $(addprefix src/chmig/rules/,reader.py table.py techfile.py)
DRAW_SOURCES := $(wildcard src/chmig/geometry/*.py)
COMPACT_SOURCES := $(wildcard src/chmig/compact/*.py) src/chmig/writers/lef.py src/chmig/connectivity.py src/chmig/slicefile.py

CORNERS := tt ss
EXTRACTED := $(addprefix $(BUILD)/extracted/,$(addsuffix .spice,$(CELLS)))
SAFE_RAMPS := $(addprefix $(BUILD)/char/,$(addsuffix /safe_ramp.json,$(CELLS)))
CHARACTERISED := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(BUILD)/char/$(c)/$(k).json))
LIBERTY := $(addprefix $(BUILD)/lib/chmig__,$(addsuffix .lib,$(CORNERS)))
VERILOG := $(addprefix $(BUILD)/verilog/,$(addsuffix .v,$(CELLS)))
# the model writers are left out, so that a change to them rewrites the views without simulating again
BENCH_SOURCES := $(addprefix src/chmig/characterise/,arcs.py constraints.py logic.py models.py ramp.py run.py \
  setup.py spice.py stimulus.py waveform.py) benches/characterise.toml

.PHONY: all venv rules layouts schematics lef stacks models test pins check-rules crosscheck signoff check pending clean fault-cell
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: rules layouts schematics lef stacks models

venv: $(VENV)/.stamp

# the packages are those pyproject.toml names; chmig itself runs from src
DEPENDENCIES = $(shell $(BASE_PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
  print(" ".join(repr(d) for d in p["dependencies"] + p["optional-dependencies"]["test"]))')

$(VENV)/.stamp: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check $(DEPENDENCIES)
	touch $@

RELAXED := $(BUILD)/rules/relaxed.json
RULESETS := $(BUILD)/reports/rulesets.md
CROSSCHECK := $(BUILD)/rules/crosscheck.md

rules: $(TABLES) $(RELAXED) $(RULESETS)

$(TABLES) &: $(RULE_SOURCES) $(VENV)/.stamp
	$(CHMIG) rules --tech $(TECHFILE) -o $(BUILD)/rules

$(RELAXED): $(BUILD)/rules/min.json rules/margins.toml src/chmig/rules/relaxed.py src/chmig/rules/table.py
	$(CHMIG) relax --min $< --margins rules/margins.toml -o $@

$(RULESETS): $(BUILD)/rules/min_sc.json $(BUILD)/rules/min.json $(RELAXED) src/chmig/rules/rulesets.py
	$(CHMIG) rulesets --tables $(BUILD)/rules/min_sc.json $(BUILD)/rules/min.json $(RELAXED) -o $@

# a check of its own: no drawing waits for it, so a wrong table still reaches the kit's DRC
crosscheck: $(BUILD)/rules/min_sc.json $(BUILD)/rules/min.json rules/deck_names.toml src/chmig/rules/crosscheck.py
	@$(call TIMED,$(CHMIG) crosscheck --tables $(BUILD)/rules/min_sc.json $(BUILD)/rules/min.json \
	  --names rules/deck_names.toml -o $(CROSSCHECK) && cmp $(CROSSCHECK) reports/crosscheck.md,deck cross-check)

layouts: $(GDS) $(RETARGET_REPORTS) $(PITCH)

$(SOURCE_GDS): $(BUILD)/gds/%__source.gds: slices/%.py templates/source.toml $(BUILD)/rules/min_sc.json $(DRAW_SOURCES)
	PYTHONPATH=$(CURDIR)/src $(PYTHON) slices/$*.py --template templates/source.toml \
	  --rules $(BUILD)/rules/min_sc.json -o $@

# the retargeter writes the GDS with its port file, the LEF and the report in one run
$(BUILD)/gds/%__relaxed.gds $(BUILD)/lef/%__relaxed.lef $(BUILD)/reports/retarget/%__relaxed.md: \
  $(BUILD)/gds/%__source.gds templates/source.toml templates/relaxed.toml $(RELAXED) $(BUILD)/rules/layermap.json \
  $(COMPACT_SOURCES) $(DRAW_SOURCES)
	$(CHMIG) retarget $< --from templates/source.toml --to templates/relaxed.toml --rules $(BUILD)/rules \
	  -o $(BUILD)/gds --lef-dir $(BUILD)/lef --report-dir $(BUILD)/reports/retarget

# least pitch of every source slice under each table; the template must hold the relaxed ones
$(PITCH): $(SOURCE_GDS) templates/source.toml $(TABLES) $(RELAXED) $(COMPACT_SOURCES)
	$(CHMIG) min-pitch $(SOURCE_GDS) --template templates/source.toml --rules $(BUILD)/rules -o $@

schematics: $(SCHEMATICS)

$(SOURCE_SCHEMATICS): $(BUILD)/schematic/%__source.spice: schematics/%.sch schematics/%.sym schematics/size.py $(BUILD)/rules/min_sc.json
	$(MAKE) --no-print-directory -f schematics/netlist.mk SLICE=$* OUT=$(BUILD)/schematic/xschem
	PYTHONPATH=$(CURDIR)/src $(PYTHON) schematics/size.py $(BUILD)/schematic/xschem/$*.spice \
	  --rules $(BUILD)/rules/min_sc.json --cell $*__source -o $@

# the relaxed netlist is sized from the xschem netlist that the source rule writes
$(RELAXED_SCHEMATICS): $(BUILD)/schematic/%__relaxed.spice: $(BUILD)/schematic/%__source.spice schematics/size.py $(RELAXED)
	PYTHONPATH=$(CURDIR)/src $(PYTHON) schematics/size.py $(BUILD)/schematic/xschem/$*.spice \
	  --rules $(RELAXED) --cell $*__relaxed -o $@

lef: $(LEFS)

# array LEFs stay out of build/lef, whose files are compared with the committed views
STACK_SLICE_LEFS := $(addprefix $(BUILD)/lef/,$(addsuffix .lef,$(STACKS)))
STACK_LEFS := $(STACK_SLICE_LEFS) $(addprefix $(BUILD)/lef/arrays/,$(addsuffix .lef,$(ARRAYS)))

STACK_BENCH := $(BUILD)/benches/stack_fourphase.sp

stacks: $(STACK_GDS) $(STACK_SCHEMATICS) $(ARRAY_GDS) $(ARRAY_SCHEMATICS) $(STACK_LEFS) $(STACK_BENCH)

$(STACK_BENCH): benches/stack_fourphase.py
	mkdir -p $(dir $@)
	$(BASE_PYTHON) benches/stack_fourphase.py -o $@

# narrower bits are filled with rails, taps, wells and implants to the stack width
$(STACK_GDS): $(BUILD)/gds/%__source.gds: templates/source.toml $(SOURCE_GDS) $(BUILD)/rules/min_sc.json $(DRAW_SOURCES) src/chmig/writers/stack.py
	$(CHMIG) stack layout --template templates/source.toml --rules $(BUILD)/rules/min_sc.json --stack $* -o $@

$(STACK_SCHEMATICS): $(BUILD)/schematic/%__source.spice: templates/source.toml $(SOURCE_SCHEMATICS) src/chmig/writers/stack.py
	$(CHMIG) stack netlist --template templates/source.toml --stack $* -o $@

# every pair of slices side by side in both x mirrors, and each stack beside itself, for the DRC of abutment
$(BUILD)/gds/abut__source.gds: templates/source.toml $(SOURCE_GDS) $(BUILD)/rules/min_sc.json $(DRAW_SOURCES) src/chmig/writers/stack.py
	$(CHMIG) stack array --template templates/source.toml --rules $(BUILD)/rules/min_sc.json --slices $(SLICES) -o $@

$(BUILD)/schematic/abut__source.spice: templates/source.toml $(SOURCE_SCHEMATICS) src/chmig/writers/stack.py
	$(CHMIG) stack array-netlist --template templates/source.toml --slices $(SLICES) -o $@

# the port file is written with its layout, and the LEF rule needs it named as a target
$(GDS:.gds=.json) $(STACK_GDS:.gds=.json) $(ARRAY_GDS:.gds=.json): %.json: %.gds ;

$(SOURCE_LEFS) $(STACK_SLICE_LEFS): $(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/gds/%.json $(BUILD)/rules/layermap.json src/chmig/writers/lef.py src/chmig/slicefile.py src/chmig/connectivity.py
	$(CHMIG) lef $< --ports $(BUILD)/gds/$*.json --layermap $(BUILD)/rules/layermap.json -o $@

$(BUILD)/lef/arrays/%.lef: $(BUILD)/gds/%.gds $(BUILD)/gds/%.json $(BUILD)/rules/layermap.json src/chmig/writers/lef.py src/chmig/slicefile.py src/chmig/connectivity.py
	$(CHMIG) lef $< --ports $(BUILD)/gds/$*.json --layermap $(BUILD)/rules/layermap.json -o $@

# extraction, characterisation and the model views
REPORT := $(BUILD)/reports/characterisation.md

models: $(LIBERTY) $(VERILOG) $(REPORT)

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) signoff/slices.toml
	signoff extract signoff/slices.toml $(CELLS)

slice_of = $(firstword $(subst __, ,$(1)))

$(SAFE_RAMPS): $(BUILD)/char/%/safe_ramp.json: $(BUILD)/extracted/%.spice slices/$$(call slice_of,%).toml $(BENCH_SOURCES)
	$(CHMIG) characterise safe-ramp --cell $* --logic slices/$(call slice_of,$*).toml --netlist $< \
	  --config signoff/slices.toml --grid benches/characterise.toml --work $(BUILD)/char/$*/runs/ramp -o $@

define corner_rule
$(BUILD)/char/%/$(1).json: $(BUILD)/char/%/safe_ramp.json $(BUILD)/extracted/%.spice signoff/slices.toml $(BENCH_SOURCES)
	$$(CHMIG) characterise corner --cell $$* --logic slices/$$(call slice_of,$$*).toml --netlist $(BUILD)/extracted/$$*.spice \
	  --config signoff/slices.toml --grid benches/characterise.toml --corner $(1) --safe-ramp $$< \
	  --work $(BUILD)/char/$$*/runs/$(1) -o $$@
endef
$(foreach k,$(CORNERS),$(eval $(call corner_rule,$(k))))

$(LIBERTY): $(BUILD)/lib/chmig__%.lib: $(foreach c,$(CELLS),$(BUILD)/char/$(c)/%.json) $(LEFS) src/chmig/characterise/liberty.py
	$(CHMIG) liberty $(foreach c,$(CELLS),$(BUILD)/char/$(c)/$*.json) --lef $(LEFS) -o $@

$(VERILOG): $(BUILD)/verilog/%.v: $(BUILD)/char/%/tt.json src/chmig/characterise/liberty.py src/chmig/characterise/verilog.py
	$(CHMIG) verilog $< -o $@

$(REPORT): $(SAFE_RAMPS) $(CHARACTERISED) src/chmig/characterise/report.py src/chmig/characterise/liberty.py
	$(CHMIG) report --safe-ramp $(SAFE_RAMPS) --corners $(CHARACTERISED) -o $@

# one cell's chain alone, for a planted fault; its earlier outputs go first
fault-cell: $(VENV)/.stamp
	test -n "$(CELL)"
	rm -f $(TABLES) $(BUILD)/gds/$(CELL).gds $(BUILD)/gds/$(CELL).json
	$(MAKE) --no-print-directory $(BUILD)/gds/$(CELL).gds

# a via1 landing on the met2 grid for every signal pin of every slice
pins: layouts
	@$(call TIMED,(status=0; for cell in $(CELLS); do template=templates/$${cell##*__}.toml; \
	  table=$$(sed -n 's/^rule_set = "\(.*\)"/\1/p' $$template); echo "$$cell:"; \
	  $(CHMIG) pins $(BUILD)/gds/$$cell.gds --ports $(BUILD)/gds/$$cell.json --template $$template \
	  --rules $(BUILD)/rules/$$table.json || status=1; done; exit $$status),pin access)

# every slice measured against its own table: source slices against min_sc, retargeted ones against their template's
check-rules: layouts
	@$(call TIMED,(status=0; for cell in $(SOURCE_CELLS); do echo "$$cell:"; \
	  $(CHMIG) check-rules $(BUILD)/gds/$$cell.gds --table $(BUILD)/rules/min_sc.json \
	  --ports $(BUILD)/gds/$$cell.json || status=1; done; \
	  for cell in $(RELAXED_CELLS); do template=templates/$${cell##*__}.toml; \
	  table=$$(sed -n 's/^rule_set = "\(.*\)"/\1/p' $$template); echo "$$cell:"; \
	  $(CHMIG) check-rules $(BUILD)/gds/$$cell.gds --table $(BUILD)/rules/$$table.json \
	  --ports $(BUILD)/gds/$$cell.json || status=1; done; exit $$status),own rule check)

# each stage prints its own time, so CI can hold it against the budget
TIMED = start=$$(date +%s); $(1); status=$$?; echo "stage $(2): $$(( $$(date +%s) - start )) s"; exit $$status

test: $(VENV)/.stamp
	@$(call TIMED,PYTHONPATH=$(CURDIR)/src $(PYTHON) -m pytest -q tests,unit tests)

signoff: all
	@$(call TIMED,signoff run signoff/slices.toml; verdict=$$?; signoff run signoff/stacks.toml || verdict=1; $(MAKE) --no-print-directory pending; (exit $$verdict),signoff)

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all test pins check-rules crosscheck signoff

clean:
	rm -rf $(BUILD)
