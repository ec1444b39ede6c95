# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/write_cell.tcl
# with LAYOUT_CELL naming the cell; writes build/layout/CELL.gds and no .mag file

set cell $::env(LAYOUT_CELL)
file mkdir build/layout

if {[catch {source layout/$cell.tcl} message]} {
    puts stderr "layout $cell: $message"
    exit 1
}

load $cell

# the gds goes out before the full drc run, because after it magic's gds output drops the
# res_high_po marker layer and the resistors extract as generic poly
gds write build/layout/$cell.gds
puts "layout $cell: wrote build/layout/$cell.gds"

select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "layout $cell: $errors magic drc errors"
quit -noprompt
