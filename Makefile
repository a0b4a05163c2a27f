# ------------------------------------------------------------------------------
# Makefile    MANOR build, main run and checks
# ------------------------------------------------------------------------------

BUILD   := build
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := rtl/manor_logic_cosim.sv rtl/manor_logic.sv rtl/manor_cal.sv rtl/manor_amp.sv
VVP     := $(BUILD)/rtl/manor_logic.vvp
AMP_RTL := rtl/manor_amp_cosim.sv rtl/manor_amp.sv
AMP_VVP := $(BUILD)/rtl/manor_amp.vvp

# post scripts call python3, which must be the venv's
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all deps gmid rtl whole layout pictures rules crossings datasheet test check clean

# ------------------------------------------------------------------------------
# Main job: build, then the whole circuit at the typical corner
# ------------------------------------------------------------------------------

all: deps gmid rtl whole

whole: rtl layout
	signoff sim signoff/manor.toml whole --corner typ

# ------------------------------------------------------------------------------
# Tools and packages
# ------------------------------------------------------------------------------

deps: $(VENV)/.done

$(VENV)/.done: requirements.txt pyproject.toml
	@if ! /usr/bin/python3 -c 'import ensurepip, venv' 2>/dev/null; then \
	    apt-get update -q && apt-get install -y -q python3-venv; fi
	@for tool in ngspice iverilog vvp klayout magic yosys openroad signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pip install -q -e .
	touch $@

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

gmid: deps
	$(PYTHON) tools/gmid/tables.py

rtl: $(VVP) $(AMP_VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s manor_logic_cosim -o $@ $(RTL)

# manor_amp alone, for the amplitude bench
$(AMP_VVP): $(AMP_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s manor_amp_cosim -o $@ $(AMP_RTL)

# ------------------------------------------------------------------------------
# Layout: drawn core, its own extractions and cell pictures
# ------------------------------------------------------------------------------

LAYOUT   := $(BUILD)/layout
DRAWN    := vco_core varactor cap_array
GDS      := $(DRAWN:%=$(LAYOUT)/%.gds)
PICTURES := $(DRAWN:%=doc/layout/%.png)

layout: $(GDS) $(LAYOUT)/varactor_extracted.spice $(LAYOUT)/vco_core_extracted.spice

$(GDS) &: layout/draw.py layout/pcells.py $(DRAWN:%=spice/%.spice) | deps
	$(PYTHON) layout/draw.py --out $(LAYOUT)

# The project's own extraction: Magic cannot extract the varicaps, and the
# core's fingers are joined into multi-finger devices for the benches' sake
$(LAYOUT)/%_extracted.spice: $(LAYOUT)/%.gds layout/extract.py spice/%.spice
	$(PYTHON) layout/extract.py $< $@ --cell $*

# LU.b and the wide-metal spacing, measured by the project's own script
rules: $(GDS)
	$(PYTHON) -m manor.rules $(GDS)

pictures: $(PICTURES)

doc/layout/%.png: $(LAYOUT)/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@ -rd width=480

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test: deps rtl
	$(PYTHON) -m pytest -q tests

# The configurations are independent, so they run side by side: the three
# analog ones take about a minute while signoff/manor.toml takes 25. -O prints
# each one's output whole when it ends, and -k runs every one even if another
# fails. signoff is not given this make's flags, which would reach the flow
# bench's own make.
check: test gmid layout rules
	@$(MAKE) --no-print-directory -k -O -j$(words $(CONFIGS)) $(CONFIGS:signoff/%.toml=signoff-%)

signoff-%:
	@echo "signoff run signoff/$*.toml"
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL signoff run signoff/$*.toml

# Datasheet plots and tables from a finished signoff run. signoff/varactor.toml
# judges its row at fast only, so the C-V sweeps of typ and slow come from a
# sim of their own.
RUN  ?= $(BUILD)/signoff
NAME ?= local run

datasheet: deps pictures
	signoff sim signoff/varactor.toml cell_varactor --corner typ,slow,fast --out $(BUILD)/datasheet/varactor
	$(PYTHON) tools/datasheet.py $(RUN) --varactor $(BUILD)/datasheet/varactor --name "$(NAME)"

# Shortest block benches at the corner crossings, outside CI
crossings: deps rtl layout
	tools/crossings.sh

clean:
	rm -rf $(BUILD)
