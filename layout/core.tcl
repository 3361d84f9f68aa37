#------------------------------------------------------------------------------
# core.tcl   ALKIF core cells drawn in Magic
#------------------------------------------------------------------------------
# Run from the output folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

set layout_dir [file dirname [file normalize [info script]]]
set out_dir    [pwd]
set cells      {synapse membrane comparator}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

foreach cell $cells {
    source $layout_dir/$cell.tcl
    draw_$cell
    load $cell
    gds write $out_dir/$cell.gds
}
quit -noprompt
