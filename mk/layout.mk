LAYOUT_PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
MAGIC_RC        := $(LAYOUT_PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SOURCES  := $(wildcard layout/*.tcl)

.PHONY: layout

layout: build/layout/kumux_core.gds build/layout/kumux_channel.gds

# every block script is sourced into one magic session by the cell above it, so any change
# to one of them rebuilds every cell
build/layout/%.gds: $(LAYOUT_SOURCES) mk/layout.mk
	@command -v magic >/dev/null || { echo "layout: magic not found on PATH" >&2; exit 1; }
	@mkdir -p build/layout
	LAYOUT_CELL=$* magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/write_cell.tcl \
		</dev/null >build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log >&2; exit 1; }
	@grep "^layout $*:" build/layout/$*.log
	@test -s $@
