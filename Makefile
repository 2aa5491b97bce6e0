PYTHON_BASE ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build
PARAMS ?= cells/primitives.toml
CELLS := hbt_array guard_ring rppd_pair hbt_mirror cmim_array shielded_strip
BLOCKS := lna_bias lna_q1 lna_follower lna_cin lna_cb lna_cout lna_bypass

.PHONY: all build tech sizing netlists benches layouts primitive-layouts block-layouts derivation checks check-ring check-strip straps signoff strip-z0 plates plates-check noisepar-report test
.PHONY: update update-lna update-primitives clean ground-lead attempt mc node-caps crossings on-blocks

all: build checks signoff

build: tech sizing netlists benches layouts derivation

$(VENV)/installed: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# TECHNOLOGY
# The committed technology files are compared with these by signoff's rebuilt check.
tech: $(VENV)/installed
	mkdir -p $(BUILD)/tech
	$(PYTHON) tech/make_tech.py --out $(BUILD)/tech

# SIZING
# The LNA's parameters follow from the attempt's choices, the specification and the kit's device data. The
# committed cells/lna.toml is compared with this one by signoff's rebuilt check.
ATTEMPT ?= sizing/sink_reference5.toml

sizing: $(VENV)/installed
	mkdir -p $(BUILD)/cells
	$(PYTHON) -m ishlay.sizing $(ATTEMPT) --out $(BUILD)/cells/lna.toml

# SCHEMATICS
netlists: $(VENV)/installed
	$(PYTHON) cells/write_netlists.py --params $(PARAMS) --out $(BUILD)/cells

# BENCHES
# The dc, startup and latch benches probe every device of the committed LNA netlist; signoff compares them with
# these. write_startup.py writes the latch deck beside the startup deck.
benches: $(VENV)/installed
	mkdir -p $(BUILD)/benches
	$(PYTHON) benches/write_dc.py --netlist cells/lna.spice --out $(BUILD)/benches/dc.sp
	$(PYTHON) benches/write_startup.py --netlist cells/lna.spice --out $(BUILD)/benches/startup.sp
	$(PYTHON) benches/write_lead.py --out $(BUILD)/benches

# DERIVATION
# The report of the noise-parameter transformation is compared with the committed one by signoff's rebuilt check.
derivation: $(VENV)/installed
	$(PYTHON) -m ishlay.noise.derive --out $(BUILD)/doc/noise_transform.rst

# LAYOUTS
# The LNA's blocks place the primitives' cells, so they are drawn after them.
layouts: primitive-layouts block-layouts

primitive-layouts: $(VENV)/installed
	$(PYTHON) layout/hbt_array.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/guard_ring.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/rppd_pair.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/hbt_mirror.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/cmim_array.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/shielded_strip.py --params $(PARAMS) --build $(BUILD)

block-layouts: $(VENV)/installed
	$(PYTHON) layout/lna_arrays.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/lna_bypass.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/lna_q1.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/lna_follower.py --params $(PARAMS) --build $(BUILD)
	$(PYTHON) layout/lna_bias.py --params $(PARAMS) --build $(BUILD)

# OWN CHECKS
# A cell without N+ is named in NO_N_PLUS. A ring cell is checked with the cell that it encloses placed at its own
# origin (RING:ENCLOSED), and a cell that draws its own ring around its devices is checked alone. A block of the
# LNA names the cells that sit in rings of their own inside its outer ring (BLOCK:NAME=CELL); the capacitor blocks
# hold no ring and lie in the LNA's outer ring.
NO_N_PLUS := guard_ring rppd_pair cmim_array shielded_strip lna_cin lna_cb lna_cout lna_bypass
RING_CHECKS := guard_ring:hbt_array hbt_mirror
BLOCK_RINGS := lna_q1:q1=hbt_array lna_follower:sink=hbt_mirror lna_bias

checks: check-ring check-strip straps $(VENV)/installed
	for cell in $(CELLS) $(BLOCKS); do \
	  $(PYTHON) -m ishlay.checks.latchup $(BUILD)/gds/$$cell.gds $$(case " $(NO_N_PLUS) " in *" $$cell "*) echo --no-n-plus;; esac) || exit 1; \
	  $(PYTHON) -m ishlay.checks.wide_space $(BUILD)/gds/$$cell.gds || exit 1; \
	done

check-ring: $(VENV)/installed
	for entry in $(RING_CHECKS); do \
	  case $$entry in \
	    *:*) $(PYTHON) -m ishlay.checks.ring $(BUILD)/gds/$${entry%%:*}.gds --with $(BUILD)/gds/$${entry#*:}.gds;; \
	    *) $(PYTHON) -m ishlay.checks.ring $(BUILD)/gds/$$entry.gds;; \
	  esac || exit 1; \
	done
	for entry in $(BLOCK_RINGS); do \
	  case $$entry in \
	    *:*) $(PYTHON) -m ishlay.checks.ring $(BUILD)/gds/$${entry%%:*}.gds --require "$${entry#*:}";; \
	    *) $(PYTHON) -m ishlay.checks.ring $(BUILD)/gds/$$entry.gds;; \
	  esac || exit 1; \
	done

# The strip holds no device, so signoff's lvs refuses it and this check stands in for its wiring.
check-strip: $(VENV)/installed
	$(PYTHON) -m ishlay.checks.strip $(BUILD)/gds/shielded_strip.gds

# STRAPS
# The hbt_array's base and emitter straps, fed from one end with their vias, must stay below STRAP_LIMIT ohm, and so
# must each of Q1's paths in lna_q1 (its port or Rdeg to Q1's taps), by a resistor-grid solve of the drawn metal.
STRAP_LIMIT := 1

straps: $(VENV)/installed
	$(PYTHON) -m ishlay.measure.straps $(BUILD)/gds/hbt_array.gds --limit $(STRAP_LIMIT) --judge B,E
	$(PYTHON) -m ishlay.measure.paths $(BUILD)/gds/lna_q1.gds --report $(BUILD)/gds/lna_q1.json \
	  --limit $(STRAP_LIMIT)

signoff: build
	signoff run signoff/primitives.toml
	signoff run signoff/lna.toml

# Z0 of the strip from its extracted capacitance in the last signoff run, which must lie within STRIP_TOLERANCE
# percent of the hand value.
STRIP_TOLERANCE := 20

strip-z0: $(VENV)/installed
	$(PYTHON) benches/strip_z0.py --netlist $(BUILD)/signoff/primitives/netlists/shielded_strip.spice \
	  --hand-tolerance-pct $(STRIP_TOLERANCE)

# writes cells/cmim_plates.toml, the MIM plates' capacitance to VSS per unit, from the last signoff run's cmim_array
plates: $(VENV)/installed
	$(PYTHON) -m ishlay.sizing.plates --extracted $(BUILD)/signoff/primitives/netlists/cmim_array.spice \
	  --out cells/cmim_plates.toml

# holds the committed cells/cmim_plates.toml to the last signoff run's cmim_array
plates-check: $(VENV)/installed
	$(PYTHON) -m ishlay.sizing.plates --extracted $(BUILD)/signoff/primitives/netlists/cmim_array.spice \
	  --out cells/cmim_plates.toml --check

# One sizing attempt judged on its own netlist at every corner and temperature without mismatch, written to
# build/attempts/NAME with the worst figure of every row in summary.txt (doc/lna_sizing.rst), and its dc bench at
# the crossings with their rows. BENCHES names the
# benches run; the start-up attempts ran BENCHES="startup latch" (LNA notes, section Start-up). signoff sim exits
# non-zero on a missed row, so its status is not read; a run that gives no figure shows as "not measured". It
# takes about ten minutes on two cores, most of it in the ip3 bench; JOBS sets the cores of each signoff sim.
NAME = $(basename $(notdir $(ATTEMPT)))
JOBS ?= 2
BENCHES ?= dc sp noise ip3

attempt: $(VENV)/installed
	mkdir -p $(BUILD)/attempts/$(NAME)
	$(PYTHON) -m ishlay.sizing $(ATTEMPT) --out $(BUILD)/attempts/$(NAME)/lna.toml > $(BUILD)/attempts/$(NAME)/sizing.txt
	$(PYTHON) cells/write_netlists.py --lna $(BUILD)/attempts/$(NAME)/lna.toml --out $(BUILD)/attempts/$(NAME)
	$(PYTHON) benches/write_dc.py --netlist $(BUILD)/attempts/$(NAME)/lna.spice --out $(BUILD)/attempts/$(NAME)/dc.sp
	$(PYTHON) benches/write_startup.py --netlist $(BUILD)/attempts/$(NAME)/lna.spice \
	  --out $(BUILD)/attempts/$(NAME)/startup.sp
	for bench in $(BENCHES); do for corner in tt slow fast; do \
	  signoff sim signoff/lna.toml $$bench -j $(JOBS) --corner $$corner --samples 0 -D cells=$(BUILD)/attempts/$(NAME) \
	    -D dc=$(BUILD)/attempts/$(NAME)/dc.sp -D startup=$(BUILD)/attempts/$(NAME)/startup.sp \
	    -D latch=$(BUILD)/attempts/$(NAME)/latch.sp \
	    --out $(BUILD)/attempts/$(NAME)/sim-$$bench-$$corner > $(BUILD)/attempts/$(NAME)/sim-$$bench-$$corner.log \
	    || true; \
	done; done
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/lna_crossings.toml dc -j $(JOBS) --corner $$corner --samples 0 \
	    -D cells=$(BUILD)/attempts/$(NAME) -D dc=$(BUILD)/attempts/$(NAME)/dc.sp \
	    --out $(BUILD)/attempts/$(NAME)/crossing-$$corner > $(BUILD)/attempts/$(NAME)/crossing-$$corner.log || true; \
	done
	$(PYTHON) benches/attempt_summary.py $(if $(filter startup,$(BENCHES)),--devices) $(BUILD)/attempts/$(NAME)/sim-*/ \
	  | tee $(BUILD)/attempts/$(NAME)/summary.txt
	grep -h '^row [a-z_]*_crossings' $(BUILD)/attempts/$(NAME)/crossing-*.log | tee -a $(BUILD)/attempts/$(NAME)/summary.txt

# The dc bench at the crossings of the transistor and passive corners (signoff/lna_crossings.toml), judged against
# the supply and voltage rows there. signoff sim exits non-zero on a missed row; both crossings are run before the
# target fails.
CROSSINGS := cross_slow cross_fast

crossings: $(VENV)/installed
	mkdir -p $(BUILD)/crossings
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim signoff/lna_crossings.toml dc --corner $$corner --samples 0 -j $(JOBS) \
	    --out $(BUILD)/crossings/$$corner > $(BUILD)/crossings/$$corner.txt 2>&1 || status=1; \
	  grep -v '^dc ' $(BUILD)/crossings/$$corner.txt; \
	done; exit $$status

# The Monte Carlo of every row with samples over MC_SAMPLES fixed seeds, outside CI, with its table of yield and
# worst sample written into doc/lna.rst. A missed sample makes signoff sim exit non-zero, so its status is not read;
# mc_table.py fails when a sample gave no value.
MC_SAMPLES ?= 300

mc: $(VENV)/installed
	mkdir -p $(BUILD)
	-signoff sim signoff/lna.toml dc sp noise --samples $(MC_SAMPLES) -j $(JOBS) --out $(BUILD)/mc > $(BUILD)/mc.log
	$(PYTHON) benches/mc_table.py --values $(BUILD)/mc/spec/values.csv --samples $(MC_SAMPLES) \
	  --command "make mc MC_SAMPLES=$(MC_SAMPLES)" --doc doc/lna.rst

# the extracted capacitance of the LNA's input node and Q1's collector node, from the last signoff run's block
# extractions, beside the sizing model's (doc/lna.rst, section Block layouts)
node-caps: $(VENV)/installed
	$(PYTHON) benches/node_caps.py --netlists $(BUILD)/signoff/lna/netlists

# the schematic's top cell over the blocks' extracted netlists of the last signoff run, for the benches on the
# blocks' extraction (doc/lna.rst, section On the blocks' extraction)
on-blocks: $(VENV)/installed
	$(PYTHON) benches/on_blocks.py --netlists $(BUILD)/signoff/lna/netlists --out $(BUILD)/onblocks

# the largest inductance between the LNA's VSS pin and ground that keeps it stable (doc/lna.rst, Ground)
ground-lead: $(VENV)/installed
	$(PYTHON) benches/ground_lead.py

# writes doc/noisepar.rst from the noisepar runs of the last signoff run
noisepar-report: $(VENV)/installed
	$(PYTHON) benches/noisepar_report.py --runs $(BUILD)/signoff/primitives/spec/noisepar --out doc/noisepar.rst

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# copies freshly generated technology files, schematics and the derivation report over the committed ones
# The netlists are written after the new cells/lna.toml is in place, so that lna.spice follows the fresh sizing.
update: tech sizing derivation
	cp $(BUILD)/tech/sg13g2.layermap $(BUILD)/tech/sg13g2_tech.yaml tech/
	cp $(BUILD)/doc/noise_transform.rst doc/
	cp $(BUILD)/cells/lna.toml cells/
	$(PYTHON) cells/write_netlists.py --params $(PARAMS) --out $(BUILD)/cells
	cp $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS) mirror_params strip_params lna)) cells/
	$(PYTHON) benches/write_dc.py --netlist cells/lna.spice --out benches/dc.sp
	$(PYTHON) benches/write_startup.py --netlist cells/lna.spice --out benches/startup.sp
	$(PYTHON) benches/write_lead.py --out benches

# the primitives' schematics alone, for a fault that patches a primitive and must not size the LNA again
update-primitives: $(VENV)/installed
	$(PYTHON) cells/write_netlists.py --params $(PARAMS) --out $(BUILD)/cells
	cp $(addprefix $(BUILD)/cells/,$(addsuffix .spice,$(CELLS) mirror_params strip_params)) cells/

# the LNA's netlist and the benches written from it, from the committed cells/lna.toml without sizing; the
# faults that patch the netlist writer rebuild with it
update-lna: $(VENV)/installed
	$(PYTHON) cells/write_netlists.py --params $(PARAMS) --out cells
	$(PYTHON) benches/write_dc.py --netlist cells/lna.spice --out benches/dc.sp
	$(PYTHON) benches/write_startup.py --netlist cells/lna.spice --out benches/startup.sp

clean:
	rm -rf $(BUILD)
