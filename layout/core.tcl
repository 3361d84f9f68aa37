#------------------------------------------------------------------------------
# core.tcl   ALKIF core cells drawn in Magic
#------------------------------------------------------------------------------
# Run from the output folder; CELLS names the cells to write:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

#==============================================================================
# Synapse: mirror, cascodes and bias device
#==============================================================================

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# Mirror units abut on their guard rings, so the pitch is the ring's.
set synapse_mirror_pitch_x  13.43
set synapse_mirror_pitch_y  7.66
set synapse_cascode_pitch_x 10.3
set synapse_cascode_y       20.6
set synapse_axis_x          33.575  ;# centre of the six mirror columns
set synapse_bias_x          68.5    ;# right of the cascode row's ring

# mirror rows, left to right, A = MP1 and B = MP2
set synapse_mirror_rows {
    {DUMMY_M0L MP1A MP2A MP2B MP1B DUMMY_M0R}
    {DUMMY_M1L MP2C MP1C MP1D MP2D DUMMY_M1R}
}
set synapse_cascode_row {DUMMY_CL MP3A MP4A MP4B MP3B DUMMY_CR}

# metal2 tracks, offsets from the mirror row centre
set synapse_mirror_track {VDD 2.0 DRAIN1 0.0 DRAIN2 -2.0}

# metal2 tracks over the cascode row, absolute
set synapse_cascode_track {VDD 16.1 OUT 18.35 X 20.6 DRAIN2 22.85 DRAIN1 25.1}

# stub levels of the gate and bias wires
set synapse_in_stub_y  27.2     ;# on the cascode gate bar
set synapse_in_bias_y  19.475   ;# on the bias sources, 1.125 um below X
set synapse_x_stub_y   3.83     ;# on the mirror gate bar, between the rows

# metal3 verticals on the right; the left ones mirror them about the axis
set synapse_vertical {VDD 76.0 DRAIN1 77.5 DRAIN2 79.0 X 80.5 IN 82.0}

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc synapse_box {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc synapse_paint {layer x1 y1 x2 y2} {
    synapse_box $x1 $y1 $x2 $y2
    paint $layer
}

proc synapse_mirror_left {x} {
    return [expr {2 * $::synapse_axis_x - $x}]
}

# via1 of 0.26 um centred on (x, y)
# The metal1 pad is 0.03 um wider than the via on every side, because the
# device and ring strips (0.23 um) are narrower than the via and fail via.5a.
proc synapse_via1 {x y} {
    synapse_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    synapse_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 of 0.28 um centred on (x, y)
proc synapse_via2 {x y} {
    synapse_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal2 track 0.4 um high
proc synapse_track {x1 x2 y} {
    synapse_paint metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal3 vertical 0.6 um wide
proc synapse_vertical {x y1 y2} {
    synapse_paint metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

proc synapse_device {name device params x y} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    set half_width  [expr {([lindex [box values] 2] - [lindex [box values] 0]) / 400.0}]
    set half_height [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 400.0}]
    move to [expr {$x - $half_width}]um [expr {$y - $half_height}]um
    select clear
}

proc synapse_label {name layer x1 y1 x2 y2 {port 0}} {
    synapse_box $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

proc draw_synapse {} {
    global synapse_mirror_pitch_x synapse_mirror_pitch_y synapse_cascode_pitch_x
    global synapse_cascode_y synapse_axis_x synapse_bias_x
    global synapse_mirror_rows synapse_cascode_row
    global synapse_mirror_track synapse_cascode_track synapse_vertical
    global synapse_in_stub_y synapse_in_bias_y synapse_x_stub_y

    set saved_units [units]
    units internal
    load synapse
    snap internal

    set mirror [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
    dict set mirror w 6
    dict set mirror l 12
    dict set mirror nf 1

    # w is a finger's width in the generator
    set cascode [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults]
    dict set cascode w 12.5
    dict set cascode l 2
    dict set cascode nf 4

    set bias [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set bias w 5.5
    dict set bias l 0.15
    dict set bias nf 2

    set px $synapse_mirror_pitch_x
    set py $synapse_mirror_pitch_y
    set yc $synapse_cascode_y
    set xb $synapse_bias_x
    array set track $synapse_mirror_track
    array set cascode_track $synapse_cascode_track
    array set right $synapse_vertical
    foreach net [array names right] {
        set left($net) [synapse_mirror_left $right($net)]
    }

    #--------------------------------------------------------------------------
    # Mirror units
    #--------------------------------------------------------------------------

    set last_unit [expr {[llength [lindex $synapse_mirror_rows 0]] - 1}]
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $py}]
        for {set unit 0} {$unit <= $last_unit} {incr unit} {
            set name [lindex $synapse_mirror_rows $row $unit]
            set x [expr {$unit * $px}]
            synapse_device $name sky130_fd_pr__pfet_01v8_lvt $mirror $x $y

            # source strip on the left, drain strip on the right
            set source [expr {$x - 6.145}]
            set drain  [expr {$x + 6.145}]
            synapse_via1 $source [expr {$y + $track(VDD)}]
            switch -glob $name {
                MP1* { synapse_via1 $drain [expr {$y + $track(DRAIN1)}] }
                MP2* { synapse_via1 $drain [expr {$y + $track(DRAIN2)}] }
                DUMMY* {
                    synapse_via1 $drain [expr {$y + $track(VDD)}]

                    # gate to source at the contact away from the X bar
                    if {$row == 0} {
                        synapse_paint metal1 [expr {$x - 6.26}] [expr {$y - 3.435}] [expr {$x - 5.7}] [expr {$y - 2.9}]
                    } else {
                        synapse_paint metal1 [expr {$x - 6.26}] [expr {$y + 2.9}] [expr {$x - 5.7}] [expr {$y + 3.435}]
                    }
                }
            }
        }
    }

    # gate bar X between the rows, fed from both ends
    set bar_left  [expr {$px - 5.98}]
    set bar_right [expr {($last_unit - 1) * $px + 5.98}]
    synapse_paint metal1 $bar_left 3.205 $bar_right [expr {$py - 3.205}]
    set via_left  [expr {$bar_left + 0.3}]
    set via_right [expr {$bar_right - 0.3}]
    synapse_via1 $via_left  $synapse_x_stub_y
    synapse_via1 $via_right $synapse_x_stub_y
    synapse_track [expr {$left(X) - 0.3}] [expr {$via_left + 0.15}] $synapse_x_stub_y
    synapse_track [expr {$via_right - 0.15}] [expr {$right(X) + 0.3}] $synapse_x_stub_y

    # row tracks
    foreach row {0 1} {
        foreach net {VDD DRAIN1 DRAIN2} {
            synapse_track [expr {$left($net) - 0.3}] [expr {$right($net) + 0.3}] \
                [expr {$row * $py + $track($net)}]
        }
    }

    # N-well ring to VDD on both outer edges, 6.715 um from the end units' centres
    foreach ring_x [list -6.715 [expr {$last_unit * $px + 6.715}]] {
        synapse_paint viali [expr {$ring_x - 0.085}] -3.3 [expr {$ring_x + 0.085}] [expr {$py + 3.3}]
        synapse_paint metal1 [expr {$ring_x - 0.115}] -3.36 [expr {$ring_x + 0.115}] [expr {$py + 3.36}]
        synapse_via1 $ring_x $track(VDD)
        synapse_via1 $ring_x [expr {$py + $track(VDD)}]
    }

    #--------------------------------------------------------------------------
    # Cascodes
    #--------------------------------------------------------------------------

    set last_cascode [expr {[llength $synapse_cascode_row] - 1}]
    set first_x [expr {$synapse_axis_x - $last_cascode / 2.0 * $synapse_cascode_pitch_x}]
    for {set unit 0} {$unit <= $last_cascode} {incr unit} {
        set name [lindex $synapse_cascode_row $unit]
        set x [expr {$first_x + $unit * $synapse_cascode_pitch_x}]
        synapse_device $name sky130_fd_pr__pfet_01v8_lvt $cascode $x $yc

        # outer columns are sources, the two inner ones drains
        for {set column 0} {$column < 5} {incr column} {
            set cx [expr {$x + ($column - 2) * 2.29}]
            set is_drain [expr {$column % 2}]
            switch -glob $name {
                MP3* { set net [expr {$is_drain ? "X" : "DRAIN1"}] }
                MP4* { set net [expr {$is_drain ? "OUT" : "DRAIN2"}] }
                DUMMY* { set net VDD }
            }
            synapse_via1 $cx $cascode_track($net)
        }

        # dummy gate strapped to its first source column
        if {[string match DUMMY* $name]} {
            synapse_paint metal1 [expr {$x - 4.415}] [expr {$yc + 6.455}] [expr {$x + 4.415}] [expr {$yc + 6.685}]
            synapse_paint metal1 [expr {$x - 4.695}] [expr {$yc + 6.1}] [expr {$x - 4.3}] [expr {$yc + 6.685}]
        }
    }

    # gate bar IN over the four cascodes, fed from both ends
    set bar_left  [expr {$first_x + $synapse_cascode_pitch_x - 4.415}]
    set bar_right [expr {$first_x + ($last_cascode - 1) * $synapse_cascode_pitch_x + 4.415}]
    synapse_paint metal1 $bar_left [expr {$yc + 6.455}] $bar_right [expr {$yc + 6.8}]
    set via_left  [expr {$bar_left + 0.19}]
    set via_right [expr {$bar_right - 0.19}]
    synapse_via1 $via_left  $synapse_in_stub_y
    synapse_via1 $via_right $synapse_in_stub_y
    synapse_track [expr {$left(IN) - 0.3}] [expr {$via_left + 0.15}] $synapse_in_stub_y
    synapse_track [expr {$via_right - 0.15}] [expr {$right(IN) + 0.3}] $synapse_in_stub_y

    # row tracks; OUT stays over the output cascodes
    foreach net {VDD X DRAIN2 DRAIN1} {
        synapse_track [expr {$left($net) - 0.3}] [expr {$right($net) + 0.3}] $cascode_track($net)
    }
    set out_left  [expr {$first_x + 2 * $synapse_cascode_pitch_x - 4.58 - 0.3}]
    set out_right [expr {$first_x + 3 * $synapse_cascode_pitch_x + 4.58 + 0.3}]
    synapse_track $out_left $out_right $cascode_track(OUT)

    # N-well ring to VDD on both outer edges
    set ring_half [expr {$synapse_cascode_pitch_x / 2.0}]
    foreach ring_x [list [expr {$first_x - $ring_half}] \
                        [expr {$first_x + $last_cascode * $synapse_cascode_pitch_x + $ring_half}]] {
        synapse_paint viali [expr {$ring_x - 0.085}] [expr {$yc - 6.1}] [expr {$ring_x + 0.085}] [expr {$yc + 6.1}]
        synapse_paint metal1 [expr {$ring_x - 0.115}] [expr {$yc - 6.16}] [expr {$ring_x + 0.115}] [expr {$yc + 6.16}]
        synapse_via1 $ring_x $cascode_track(VDD)
    }

    #--------------------------------------------------------------------------
    # Bias device in the substrate
    #--------------------------------------------------------------------------

    synapse_device MNB sky130_fd_pr__nfet_01v8 $bias $xb $yc

    # middle column drain X, outer columns source IN
    synapse_via1 $xb $cascode_track(X)
    synapse_via1 [expr {$xb - 0.48}] $synapse_in_bias_y
    synapse_via1 [expr {$xb + 0.48}] $synapse_in_bias_y
    synapse_track [expr {$xb - 0.61}] [expr {$right(IN) + 0.3}] $synapse_in_bias_y

    # both gate fingers to VDD around the right side of the ring
    synapse_paint metal1 [expr {$xb + 0.095}] [expr {$yc + 2.91}] [expr {$xb + 0.385}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb + 0.095}] [expr {$yc + 3.9}] [expr {$xb + 1.9}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb + 1.6}] [expr {$cascode_track(VDD) - 0.2}] [expr {$xb + 1.9}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb - 0.385}] [expr {$yc - 4.2}] [expr {$xb + 1.9}] [expr {$yc - 3.9}]
    synapse_paint metal1 [expr {$xb - 0.385}] [expr {$yc - 4.2}] [expr {$xb - 0.095}] [expr {$yc - 2.91}]
    synapse_via1 [expr {$xb + 1.75}] $cascode_track(VDD)

    # ptap ring to VSS on its left side
    synapse_paint viali [expr {$xb - 1.135}] [expr {$yc - 2.5}] [expr {$xb - 0.965}] [expr {$yc + 2.5}]
    synapse_paint metal1 [expr {$xb - 1.165}] [expr {$yc - 2.56}] [expr {$xb - 0.935}] [expr {$yc + 2.56}]

    #--------------------------------------------------------------------------
    # Verticals on both sides
    #--------------------------------------------------------------------------

    set span(VDD)    [list $track(VDD) $cascode_track(VDD)]
    set span(DRAIN1) [list $track(DRAIN1) [expr {$py + $track(DRAIN1)}] $cascode_track(DRAIN1)]
    set span(DRAIN2) [list $track(DRAIN2) [expr {$py + $track(DRAIN2)}] $cascode_track(DRAIN2)]
    set span(X)      [list $synapse_x_stub_y $cascode_track(X)]
    set span(IN)     [list $synapse_in_bias_y $synapse_in_stub_y]
    lappend span(VDD) [expr {$py + $track(VDD)}]
    foreach net {VDD DRAIN1 DRAIN2 X IN} {
        set levels [lsort -real $span($net)]
        foreach x [list $left($net) $right($net)] {
            synapse_vertical $x [expr {[lindex $levels 0] - 0.3}] [expr {[lindex $levels end] + 0.3}]
            foreach y $levels {
                # The bias track reaches the right vertical only; the left
                # one keeps its length so that both sides load IN alike.
                if {$net eq "IN" && $x == $left(IN) && $y == $synapse_in_bias_y} {
                    continue
                }
                synapse_via2 $x $y
            }
        }
    }

    #--------------------------------------------------------------------------
    # Labels
    #--------------------------------------------------------------------------

    set label_y [expr {$cascode_track(X) - 1.0}]
    synapse_label VDD metal3 [expr {$right(VDD) - 0.3}] 10.0 [expr {$right(VDD) + 0.3}] 11.0 1
    synapse_label VSS metal1 [expr {$xb - 1.165}] [expr {$yc - 1.0}] [expr {$xb - 0.935}] [expr {$yc + 1.0}] 2
    synapse_label IN metal3 [expr {$right(IN) - 0.3}] 23.0 [expr {$right(IN) + 0.3}] 24.0 3
    synapse_label OUT metal2 [expr {$out_left + 1.0}] [expr {$cascode_track(OUT) - 0.2}] \
        [expr {$out_left + 2.0}] [expr {$cascode_track(OUT) + 0.2}] 4
    synapse_label X metal3 [expr {$right(X) - 0.3}] 10.0 [expr {$right(X) + 0.3}] 11.0
    synapse_label DRAIN1 metal3 [expr {$right(DRAIN1) - 0.3}] 10.0 [expr {$right(DRAIN1) + 0.3}] 11.0
    synapse_label DRAIN2 metal3 [expr {$right(DRAIN2) - 0.3}] 10.0 [expr {$right(DRAIN2) + 0.3}] 11.0

    select clear
    units {*}$saved_units
    load synapse
}

#==============================================================================
# Membrane: MIM square and reset switch
#==============================================================================

proc membrane_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# stacked vias from metal1 up to metal4 on one 0.4 um square; the metal3
# landing is 0.6 um square for its 0.24 um2 minimum area
proc membrane_stack {x y} {
    set x2 [expr {$x + 0.4}]
    set y2 [expr {$y + 0.4}]
    membrane_rect metal3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    foreach layer {via1 via2 via3} {
        membrane_rect $layer $x $y $x2 $y2
    }
}

# kit device whose own origin lands on x, y
proc membrane_place {device instance params x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    lassign [cellname list property $cell FIXED_BBOX] llx lly
    box [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}] \
        [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}]
    getcell $cell
    identify $instance
}

proc membrane_pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc draw_membrane {} {
    load membrane
    select top cell
    delete

    # 2 x 2 MIM square centred on the origin, tops and bottoms joined
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w  15.62
    dict set params l  15.62
    dict set params nx 2
    dict set params ny 2
    membrane_place sky130_fd_pr__cap_mim_m3_1 xc1 $params 0 0

    # Reset switch at the VMEM corner. The generator's w is per finger and
    # its two gate contacts sit at opposite ends.
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w     6
    dict set params l     0.15
    dict set params nf    2
    dict set params viagl 100
    dict set params viagr 100
    dict set params gtc   0
    dict set params gbc   0
    set nx -22.0
    set ny 12.0
    membrane_place sky130_fd_pr__nfet_01v8 xm1 $params $nx $ny

    # sources to the guard ring metal
    membrane_rect metal1 [expr {$nx - 0.935}] [expr {$ny - 0.3}] [expr {$nx - 0.595}] [expr {$ny + 0.3}]
    membrane_rect metal1 [expr {$nx + 0.595}] [expr {$ny - 0.3}] [expr {$nx + 0.935}] [expr {$ny + 0.3}]

    # drain out of the top, clear of the source strip and gate pad; the jog
    # overlaps the strip's end to leave no neck
    membrane_rect metal1 [expr {$nx - 0.225}] [expr {$ny + 2.6}] [expr {$nx - 0.045}] [expr {$ny + 3.9}]
    membrane_rect metal1 [expr {$nx - 0.645}] [expr {$ny + 3.9}] [expr {$nx - 0.045}] [expr {$ny + 4.5}]
    membrane_stack [expr {$nx - 0.545}] [expr {$ny + 4.0}]

    # VMEM on metal4 from the drain to the top plates
    set vmem_top 19.5
    membrane_rect metal4 [expr {$nx - 0.645}] [expr {$ny + 3.9}] [expr {$nx - 0.045}] $vmem_top
    membrane_rect metal4 [expr {$nx - 0.645}] 18.5 8.87 $vmem_top
    membrane_rect metal4 -10.33 17.0 -9.81 18.5
    membrane_rect metal4 8.35 17.0 8.87 18.5

    # gate pads out of both ends, joined on metal2 around the right side
    membrane_rect metal1 [expr {$nx + 0.095}] [expr {$ny + 3.16}] [expr {$nx + 0.385}] [expr {$ny + 5.3}]
    membrane_rect metal1 [expr {$nx + 0.095}] [expr {$ny + 4.9}] [expr {$nx + 0.6}] [expr {$ny + 5.3}]
    membrane_rect via1   [expr {$nx + 0.15}]  [expr {$ny + 4.9}] [expr {$nx + 0.55}] [expr {$ny + 5.3}]
    membrane_rect metal1 [expr {$nx - 0.385}] [expr {$ny - 5.3}] [expr {$nx - 0.095}] [expr {$ny - 3.16}]
    membrane_rect metal1 [expr {$nx - 0.385}] [expr {$ny - 5.3}] [expr {$nx + 0.1}] [expr {$ny - 4.9}]
    membrane_rect via1   [expr {$nx - 0.35}]  [expr {$ny - 5.3}] [expr {$nx + 0.05}] [expr {$ny - 4.9}]
    membrane_rect metal2 [expr {$nx - 0.35}]  [expr {$ny - 5.3}] [expr {$nx + 2.0}] [expr {$ny - 4.9}]
    membrane_rect metal2 [expr {$nx + 1.6}]   [expr {$ny - 5.3}] [expr {$nx + 2.0}] [expr {$ny + 5.3}]
    membrane_rect metal2 [expr {$nx + 0.15}]  [expr {$ny + 4.9}] [expr {$nx + 2.0}] [expr {$ny + 5.3}]

    # guard ring to the bottom plates on metal4
    membrane_rect metal1 [expr {$nx - 1.8}] [expr {$ny - 0.3}] [expr {$nx - 0.935}] [expr {$ny + 0.3}]
    membrane_stack [expr {$nx - 1.75}] [expr {$ny - 0.2}]
    membrane_rect metal4 [expr {$nx - 1.85}] -19.5 [expr {$nx - 1.3}] [expr {$ny + 0.3}]
    membrane_rect metal4 [expr {$nx - 1.85}] -19.5 18.08 -18.5
    membrane_rect metal4 -1.12 -18.5 -0.6 -17.0
    membrane_rect metal4 17.56 -18.5 18.08 -17.0

    # ports
    membrane_pin VMEM metal4 -5.0 18.5 -4.0 19.5
    membrane_pin VSS  metal4 5.0 -19.5 6.0 -18.5
    membrane_pin RST  metal2 [expr {$nx + 1.6}] [expr {$ny - 0.5}] [expr {$nx + 2.0}] [expr {$ny + 0.5}]
}

#==============================================================================
# Output
#==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
set out_dir    [pwd]
set cells      {synapse membrane comparator}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

foreach cell $cells {
    if {[info commands draw_$cell] eq ""} {
        source $layout_dir/$cell.tcl
    }
    draw_$cell
    load $cell
    gds write $out_dir/$cell.gds
}
quit -noprompt
