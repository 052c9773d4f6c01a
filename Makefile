# amidcoc build

STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CTRL := build/ctrl
CONFIG := signoff/amidcoc.toml
CORNER ?= typical

.PHONY: all ctrl devices main offset-ceiling test signoff clean

all: ctrl

# decoder: RTL to sg13g2 standard cells to SPICE
ctrl: $(CTRL)/amidcoc_ctrl.spice

$(CTRL)/amidcoc_ctrl.v: rtl/amidcoc_ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p $(CTRL)
	TMPDIR=/tmp yosys -q -c scripts/ctrl_synth.tcl -l $(CTRL)/synth.log

$(CTRL)/amidcoc_ctrl.spice: $(CTRL)/amidcoc_ctrl.v scripts/ctrl_spice.tcl
	tclsh scripts/ctrl_spice.tcl $< $(STDCELL_SPICE) $@

# device note (outside CI)
devices:
	tclsh scripts/devices.tcl

# main bench at one corner
main: ctrl
	signoff sim $(CONFIG) main --corner $(CORNER)

# correctable offset against the source offset, slow_cold (outside CI)
offset-ceiling: ctrl
	signoff sim $(CONFIG) offset_ceiling --corner slow_cold

# what CI runs after the build
test: ctrl
	tclsh tests/run.tcl

signoff: ctrl
	signoff run $(CONFIG)

clean:
	rm -rf build
