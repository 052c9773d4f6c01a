# amidcoc build

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL := build/ctrl
CONFIG := signoff/amidcoc.toml
CORNER ?= typical
# jobs for the long make targets outside CI
CORES ?= 6

.PHONY: all ctrl model flow layout pictures plots datasheet devices main offset-ceiling offset-schematic signoff-extracted ota-headroom ota-slow-range crossings nodeset model-records test signoff clean

all: ctrl layout model

# decoder: RTL to sg13g2 standard cells to SPICE
ctrl: $(CTRL)/amidcoc_ctrl.spice

$(CTRL)/amidcoc_ctrl.v: rtl/amidcoc_ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p $(CTRL)
	TMPDIR=/tmp yosys -q -c scripts/ctrl_synth.tcl -l $(CTRL)/synth.log

$(CTRL)/amidcoc_ctrl.spice: $(CTRL)/amidcoc_ctrl.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(STDCELL_SPICE) $@

# the Verilog-A model, compiled by OpenVAF for ngspice
model: build/model/amidcoc.osdi

build/model/amidcoc.osdi: model/amidcoc.va
	mkdir -p build/model
	openvaf $< -o $@

# decoder through the kit's stock OpenROAD flow: routed, slack at slow and fast (build/flow)
flow:
	tclsh scripts/flow.tcl

# drawn core: A2, C0, the OTA, the chains, the replica and the bias cell from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := amidcoc_dcoc_amp amidcoc_c0 amidcoc_ota amidcoc_rc_chain amidcoc_replica amidcoc_bias
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(wildcard scripts/layout*.tcl)
	mkdir -p build/gds
	rm -f $(LAYOUT_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/layout.tcl > build/gds/layout.log 2>&1 || { tail -20 build/gds/layout.log; exit 1; }
	@for f in $(LAYOUT_GDS); do [ -s $$f ] || { echo "layout: $$f missing"; tail -20 build/gds/layout.log; exit 1; }; done

# layout pictures for the datasheet, committed (outside CI)
pictures: layout
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/layout_png.py build/gds/$$c.gds doc/layout_$$c.png || exit 1; done

# the datasheet's curves, committed (outside CI): hpf at the five corners, noise at typical and 30
# offset samples at typical, then scripts/plots.py into doc/ (matplotlib in a venv under build/)
PLOT_CORNERS := typical,slow_cold,slow_hot,fast_cold,fast_hot
plots: ctrl layout model
	signoff sim $(CONFIG) hpf noise --corner $(PLOT_CORNERS) -j $(CORES) --out build/plots
	signoff sim $(CONFIG) offset --corner typical --samples 30 -j $(CORES) --out build/plots/offset
	[ -x build/venv/bin/python ] || { python3 -m venv build/venv && build/venv/bin/pip install -q matplotlib; }
	build/venv/bin/python scripts/plots.py build/plots build/model_records doc

# the datasheet's results from the last signoff run of every configuration in build/signoff
# (outside CI); RUN names that run in the datasheet
RUN ?= the signoff runs in build/signoff
SIGNOFF_CONFIGS := amidcoc amidcoc_ota amidcoc_dcoc_amp amidcoc_c0 amidcoc_rc_chain amidcoc_replica amidcoc_bias
datasheet:
	python3 scripts/datasheet_table.py --into doc/datasheet.md "$(RUN)" $(foreach c,$(SIGNOFF_CONFIGS),signoff/$(c).toml:build/signoff/$(c))

# device note (outside CI)
devices:
	tclsh scripts/devices.tcl

# main bench at one corner
main: ctrl
	signoff sim $(CONFIG) main --corner $(CORNER)

# correctable offset against the source offset, slow_cold (outside CI)
offset-ceiling: ctrl
	signoff sim $(CONFIG) offset_ceiling --corner slow_cold

# the residual offset with every cell on its schematic, 30 samples at every corner (outside CI)
offset-schematic: ctrl
	signoff run sweeps/amidcoc_schematic.toml

# the OTA's first-stage headroom at every corner, on the schematic (outside CI)
ota-headroom:
	for c in typical slow_hot slow_cold fast_hot fast_cold; do signoff sim signoff/amidcoc_ota.toml ota_headroom --corner $$c --schematic || exit 1; done

# the OTA's slow common-mode path: its range against the spread of the current it answers, each
# of 200 mismatch samples at the five corners and the six crossings, on the schematic (outside CI)
OTA_RANGE_SAMPLES ?= 200
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_hot,ff_wcs_cold,ff_low_hot,ss_high_cold
ota-slow-range:
	signoff sim signoff/amidcoc_ota.toml ota_slow_range --corner $(PLOT_CORNERS) --schematic \
		--samples $(OTA_RANGE_SAMPLES) -j $(CORES) --out build/ota_slow_range/corners
	signoff sim crossings/amidcoc_ota.toml ota_slow_range --corner $(CROSSINGS) --schematic \
		--samples $(OTA_RANGE_SAMPLES) -j $(CORES) --out build/ota_slow_range/crossings

# every block's shortest bench at the crossing corners, into doc/crossings.md (outside CI)
# the stage benches' nodesets from the working state at the five corners (outside CI; the files are
# committed with their generator)
nodeset: ctrl layout
	tclsh scripts/nodeset.tcl $(CORES)

crossings: ctrl layout
	tclsh scripts/crossings.tcl $(CORES)

# the model's long records at the corners, into doc/model_records.md (outside CI); the model bench
# runs first at the corners, or MODEL_SIM names the folder of an earlier run of it
MODEL_CORNERS ?= typical,slow_cold,fast_hot
MODEL_SIM ?=
model-records: ctrl model
	tclsh scripts/model_records.tcl $(CONFIG) $(MODEL_CORNERS) $(CORES) $(MODEL_SIM)

# what CI runs after the build
test: ctrl
	tclsh tests/run.tcl

signoff: ctrl
	signoff run $(CONFIG)

# the stage with the chains, the replica and the bias cell extracted too (outside CI, about twice the
# stage's time in CI)
signoff-extracted: ctrl layout model
	signoff run $(CONFIG) -D chain_layout=build/gds/amidcoc_rc_chain.gds \
		-D replica_layout=build/gds/amidcoc_replica.gds -D bias_layout=build/gds/amidcoc_bias.gds

clean:
	rm -rf build
