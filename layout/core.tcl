#------------------------------------------------------------------------------
# core.tcl   ALKIF core cells drawn in Magic
#------------------------------------------------------------------------------
# Run from the output folder; CELLS names the cells to write:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc core.tcl

#==============================================================================
# Synapse: headers, mirror, cascodes, bias device and slice decoder
#==============================================================================

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# Units of one row abut on their guard rings, so each pitch is the ring's.
set synapse_mirror_pitch_x  13.43
set synapse_mirror_pitch_y  7.66
set synapse_cascode_pitch_x 3.72
set synapse_header_pitch_x  2.72
set synapse_logic_pitch_x   1.58
set synapse_axis_x          47.005  ;# centre of the eight mirror columns
set synapse_cascode_y       17.5
set synapse_header_y        -10.26  ;# rings 0.6 um below the mirror's
set synapse_bias_x          16.9    ;# left of the cascode row's ring
set synapse_logic_x         64.0
set synapse_logic_p_y       -22.0
set synapse_logic_n_y       -28.1

# Input units I, slice units 0 to 3; every group is centred on the axis.
set synapse_mirror_rows {
    {DUMMY_M0L MP2_2A MP2_0A MP1A MP1B MP2_1A MP2_3A DUMMY_M0R}
    {DUMMY_M1L MP2_3B MP2_1B MP1C MP1D MP2_0B MP2_2B DUMMY_M1R}
}
set synapse_cascode_row {
    DUMMY_CL MP4_3A MP4_2A MP4_1A MP4_0A MP3A MP3B MP3C MP3D MP4_0B MP4_1B MP4_2B MP4_3B DUMMY_CR
}
set synapse_header_row {DUMMY_HL MH2_2 MH1A MH2_0 MH2_1 MH1B MH2_3 DUMMY_HR}

# metal2 tracks, offsets from the row centre
set synapse_mirror_track {
    VDD 2.75 SOURCE1 2.2 SOURCE2_0 1.65 SOURCE2_1 1.1 SOURCE2_2 0.55 SOURCE2_3 0.0
    DRAIN1 -0.55 DRAIN2_0 -1.1 DRAIN2_1 -1.65 DRAIN2_2 -2.2 DRAIN2_3 -2.75
}
# OUT lowest, away from the IN bar; IN and VSS run left to the bias device
set synapse_cascode_track {
    VDD 2.6 X 2.0 DRAIN1 1.2 DRAIN2_0 0.4 DRAIN2_1 -0.4 DRAIN2_2 -1.2 DRAIN2_3 -2.0 OUT -2.8
    IN -0.4 VSS -1.6
}
set synapse_header_track {
    VDD 3.0 SOURCE1 2.0 SOURCE2_0 1.0 SOURCE2_1 0.0 SOURCE2_2 -1.0 SOURCE2_3 -2.0
}
set synapse_logic_track {GATE1 0.6 GATE2 0.0 GATE3 -0.6 SUPPLY 0.6}

# header gate nets on metal3 below the header row, absolute
set synapse_gate_track {VSS -16.6 GATE1 -17.4 GATE2 -18.2 GATE3 -19.0}

# stub levels of the gate wires
set synapse_in_stub_y  21.0     ;# on the cascode gate bar
set synapse_x_stub_y   3.83     ;# on the mirror gate bar, between the rows

# metal3 verticals; X, IN and VDD on both sides, mirrored about the axis
set synapse_right {VDD 102.2 X 103.2 IN 104.2
                   DRAIN1 105.2 DRAIN2_0 106.2 DRAIN2_1 107.2 DRAIN2_2 108.2 DRAIN2_3 109.2}
set synapse_left  {VSS -11.19 SOURCE1 -12.19 SOURCE2_0 -13.19 SOURCE2_1 -14.19 SOURCE2_2 -15.19
                   SOURCE2_3 -16.19}

# decoder VSS riser, right of the nfet row
set synapse_logic_vss_x 72.5

# decoder gate outputs, rightmost first so that no metal3 crosses
set synapse_gate_vertical {GATE1 62.0 GATE2 61.0 GATE3 60.0}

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

# metal3 track 0.5 um high
proc synapse_track3 {x1 x2 y} {
    synapse_paint metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# metal1 gate bar from x1 to x2, fed through a via1 at both ends (inset
# from the bar's ends) and metal2 stubs at stub_y out to the net's verticals
proc synapse_gate_bar {x1 y1 x2 y2 inset stub_y left right} {
    synapse_paint metal1 $x1 $y1 $x2 $y2
    set via_left  [expr {$x1 + $inset}]
    set via_right [expr {$x2 - $inset}]
    synapse_via1 $via_left  $stub_y
    synapse_via1 $via_right $stub_y
    synapse_track [expr {$left - 0.3}] [expr {$via_left + 0.15}] $stub_y
    synapse_track [expr {$via_right - 0.15}] [expr {$right + 0.3}] $stub_y
}

# metal3 vertical 0.6 um wide
proc synapse_vertical {x y1 y2} {
    synapse_paint metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

# viali and metal1 on a vertical edge of a guard ring
proc synapse_ring_tie {x y1 y2} {
    synapse_paint viali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    synapse_paint metal1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y2 + 0.06}]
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

# source and drain nets of a unit, from its name
proc synapse_unit_nets {name} {
    switch -regexp -matchvar part $name {
        {^MP1}           { return {SOURCE1 DRAIN1} }
        {^MP2_(\d)}      { return [list SOURCE2_[lindex $part 1] DRAIN2_[lindex $part 1]] }
        {^MP3}           { return {DRAIN1 X} }
        {^MP4_(\d)}      { return [list DRAIN2_[lindex $part 1] OUT] }
        {^MH1}           { return {VDD SOURCE1} }
        {^MH2_(\d)}      { return [list VDD SOURCE2_[lindex $part 1]] }
        default          { return {VDD VDD} }
    }
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

proc draw_synapse {} {
    global synapse_mirror_pitch_x synapse_mirror_pitch_y synapse_cascode_pitch_x
    global synapse_header_pitch_x synapse_logic_pitch_x synapse_axis_x
    global synapse_cascode_y synapse_header_y synapse_bias_x
    global synapse_logic_x synapse_logic_p_y synapse_logic_n_y
    global synapse_mirror_rows synapse_cascode_row synapse_header_row
    global synapse_mirror_track synapse_cascode_track synapse_header_track
    global synapse_logic_track synapse_gate_track synapse_gate_vertical
    global synapse_in_stub_y synapse_x_stub_y synapse_right synapse_left synapse_logic_vss_x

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
    dict set cascode w 6.25
    dict set cascode l 1
    dict set cascode nf 2

    set header [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set header w 10
    dict set header l 0.5
    dict set header nf 2

    set bias [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set bias w 5.5
    dict set bias l 0.15
    dict set bias nf 2

    set logic_p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set logic_p w 2
    dict set logic_p l 0.15
    dict set logic_p nf 1

    set logic_n [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set logic_n w 2
    dict set logic_n l 0.15
    dict set logic_n nf 1

    set px $synapse_mirror_pitch_x
    set py $synapse_mirror_pitch_y
    set yc $synapse_cascode_y
    set yh $synapse_header_y
    set xb $synapse_bias_x
    array set track $synapse_mirror_track
    array set cascode_track $synapse_cascode_track
    array set header_track $synapse_header_track
    array set logic_track $synapse_logic_track
    array set gate_track $synapse_gate_track
    array set gate_vertical $synapse_gate_vertical
    array set right $synapse_right
    array set left $synapse_left
    foreach net {VDD X IN} {
        set left($net) [synapse_mirror_left $right($net)]
    }

    #--------------------------------------------------------------------------
    # Mirror units
    #--------------------------------------------------------------------------

    set last_unit [expr {[llength [lindex $synapse_mirror_rows 0]] - 1}]
    set array_left  [expr {$px - 6.145 - 0.3}]
    set array_right [expr {($last_unit - 1) * $px + 6.145 + 0.3}]
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$row * $py}]
        for {set unit 0} {$unit <= $last_unit} {incr unit} {
            set name [lindex $synapse_mirror_rows $row $unit]
            set x [expr {$unit * $px}]
            synapse_device $name sky130_fd_pr__pfet_01v8_lvt $mirror $x $y

            # source strip on the left, drain strip on the right
            lassign [synapse_unit_nets $name] source drain
            synapse_via1 [expr {$x - 6.145}] [expr {$y + $track($source)}]
            synapse_via1 [expr {$x + 6.145}] [expr {$y + $track($drain)}]

            # dummy gate to source at the contact away from the X bar
            if {[string match DUMMY* $name]} {
                if {$row == 0} {
                    synapse_paint metal1 [expr {$x - 6.26}] [expr {$y - 3.435}] [expr {$x - 5.7}] [expr {$y - 2.9}]
                } else {
                    synapse_paint metal1 [expr {$x - 6.26}] [expr {$y + 2.9}] [expr {$x - 5.7}] [expr {$y + 3.435}]
                }
            }
        }
    }

    # gate bar X between the rows, fed from both ends
    synapse_gate_bar [expr {$px - 5.98}] 3.205 [expr {($last_unit - 1) * $px + 5.98}] [expr {$py - 3.205}] \
        0.3 $synapse_x_stub_y $left(X) $right(X)

    # row tracks: sources to the left, drains to the right
    foreach row {0 1} {
        set y [expr {$row * $py}]
        foreach {net offset} $synapse_mirror_track {
            switch -glob $net {
                VDD     { synapse_track [expr {$left(VDD) - 0.3}] [expr {$right(VDD) + 0.3}] [expr {$y + $offset}] }
                SOURCE* { synapse_track [expr {$left($net) - 0.3}] $array_right [expr {$y + $offset}] }
                DRAIN*  { synapse_track $array_left [expr {$right($net) + 0.3}] [expr {$y + $offset}] }
            }
        }
    }

    # N-well ring to VDD on both outer edges, 6.715 um from the end units' centres
    foreach ring_x [list -6.715 [expr {$last_unit * $px + 6.715}]] {
        synapse_ring_tie $ring_x -3.3 [expr {$py + 3.3}]
        synapse_via1 $ring_x $track(VDD)
        synapse_via1 $ring_x [expr {$py + $track(VDD)}]
    }

    #--------------------------------------------------------------------------
    # Cascodes
    #--------------------------------------------------------------------------

    set pitch $synapse_cascode_pitch_x
    set last_cascode [expr {[llength $synapse_cascode_row] - 1}]
    set first_x [expr {$synapse_axis_x - $last_cascode / 2.0 * $pitch}]
    for {set unit 0} {$unit <= $last_cascode} {incr unit} {
        set name [lindex $synapse_cascode_row $unit]
        set x [expr {$first_x + $unit * $pitch}]
        synapse_device $name sky130_fd_pr__pfet_01v8_lvt $cascode $x $yc

        # outer columns are sources, the middle one the drain
        lassign [synapse_unit_nets $name] source drain
        synapse_via1 [expr {$x - 1.29}] [expr {$yc + $cascode_track($source)}]
        synapse_via1 $x [expr {$yc + $cascode_track($drain)}]
        synapse_via1 [expr {$x + 1.29}] [expr {$yc + $cascode_track($source)}]

        # dummy gate strapped to its first source column
        if {[string match DUMMY* $name]} {
            synapse_paint metal1 [expr {$x - 1.125}] [expr {$yc + 3.33}] [expr {$x + 1.125}] [expr {$yc + 3.56}]
            synapse_paint metal1 [expr {$x - 1.405}] [expr {$yc + 2.975}] [expr {$x - 1.01}] [expr {$yc + 3.56}]
        }
    }

    # gate bar IN over the twelve cascodes, fed from both ends
    set first_active [expr {$first_x + $pitch}]
    set last_active  [expr {$first_x + ($last_cascode - 1) * $pitch}]
    synapse_gate_bar [expr {$first_active - 1.125}] [expr {$yc + 3.33}] \
        [expr {$last_active + 1.125}] [expr {$yc + 3.675}] \
        0.19 $synapse_in_stub_y $left(IN) $right(IN)

    # row tracks; OUT stays over the output cascodes
    synapse_track [expr {$left(VDD) - 0.3}] [expr {$right(VDD) + 0.3}] [expr {$yc + $cascode_track(VDD)}]
    set input_right [expr {$synapse_axis_x + 1.5 * $pitch + 0.3}]
    synapse_track [expr {$left(X) - 0.3}] $input_right [expr {$yc + $cascode_track(X)}]
    foreach net {DRAIN1 DRAIN2_0 DRAIN2_1 DRAIN2_2 DRAIN2_3} {
        synapse_track [expr {$first_active - 1.29 - 0.3}] [expr {$right($net) + 0.3}] \
            [expr {$yc + $cascode_track($net)}]
    }
    set out_left  [expr {$first_active - 0.3}]
    set out_right [expr {$last_active + 0.3}]
    synapse_track $out_left $out_right [expr {$yc + $cascode_track(OUT)}]

    # N-well ring to VDD on both outer edges
    foreach ring_x [list [expr {$first_x - $pitch / 2.0}] [expr {$first_x + ($last_cascode + 0.5) * $pitch}]] {
        synapse_ring_tie $ring_x [expr {$yc - 3.0}] [expr {$yc + 3.0}]
        synapse_via1 $ring_x [expr {$yc + $cascode_track(VDD)}]
    }

    #--------------------------------------------------------------------------
    # Headers
    #--------------------------------------------------------------------------

    set pitch $synapse_header_pitch_x
    set last_header [expr {[llength $synapse_header_row] - 1}]
    set first_x [expr {$synapse_axis_x - $last_header / 2.0 * $pitch}]
    set gate_y [expr {$yh - 5.32}]
    for {set unit 0} {$unit <= $last_header} {incr unit} {
        set name [lindex $synapse_header_row $unit]
        set x [expr {$first_x + $unit * $pitch}]
        synapse_device $name sky130_fd_pr__pfet_01v8 $header $x $yh

        # outer columns are sources on VDD, the middle one the drain
        lassign [synapse_unit_nets $name] source drain
        synapse_via1 [expr {$x - 0.79}] [expr {$yh + $header_track(VDD)}]
        synapse_via1 $x [expr {$yh + $header_track($drain)}]
        synapse_via1 [expr {$x + 0.79}] [expr {$yh + $header_track(VDD)}]

        # both fingers' gates joined under the drain
        synapse_paint metal1 [expr {$x - 0.625}] [expr {$yh - 5.435}] [expr {$x + 0.625}] [expr {$yh - 5.205}]
        switch -glob $name {
            DUMMY* {
                synapse_paint metal1 [expr {$x - 0.905}] [expr {$yh - 5.435}] [expr {$x - 0.565}] [expr {$yh - 4.9}]
                continue
            }
            MH1* - MH2_0 { set gate VSS }
            MH2_*        { set gate GATE[string index $name end] }
        }

        # gate down to its metal3 track
        synapse_via1 $x $gate_y
        synapse_paint metal2 [expr {$x - 0.2}] [expr {$gate_track($gate) - 0.2}] [expr {$x + 0.2}] [expr {$gate_y + 0.2}]
        synapse_via2 $x $gate_track($gate)
        lappend gate_x($gate) $x
    }

    # header tracks: sources to the left, VDD to both sides
    set header_right [expr {$first_x + ($last_header - 1) * $pitch + 0.3}]
    foreach {net offset} $synapse_header_track {
        if {$net eq "VDD"} {
            synapse_track [expr {$left(VDD) - 0.3}] [expr {$right(VDD) + 0.3}] [expr {$yh + $offset}]
        } else {
            synapse_track [expr {$left($net) - 0.3}] $header_right [expr {$yh + $offset}]
        }
    }

    # one N-well with the mirror's, as separate wells would need 1.27 um
    synapse_paint nwell [expr {$first_x - $pitch / 2.0 - 1.6}] [expr {$yh + 5.5}] \
        [expr {$first_x + ($last_header + 0.5) * $pitch + 1.6}] -3.5

    # N-well ring to VDD on both outer edges
    foreach ring_x [list [expr {$first_x - $pitch / 2.0}] [expr {$first_x + ($last_header + 0.5) * $pitch}]] {
        synapse_ring_tie $ring_x [expr {$yh - 5.4}] [expr {$yh + 5.4}]
        synapse_via1 $ring_x [expr {$yh + $header_track(VDD)}]
    }

    # gate tracks: VSS out to its vertical, GATE1 to GATE3 to the decoder
    foreach net {VSS GATE1 GATE2 GATE3} {
        set start [expr {[tcl::mathfunc::min {*}$gate_x($net)] - 0.3}]
        if {$net eq "VSS"} {
            set start [expr {$left(VSS) - 0.3}]
            set end [expr {$synapse_logic_vss_x + 0.3}]
        } else {
            set end [expr {$gate_vertical($net) + 0.3}]
        }
        synapse_track3 $start $end $gate_track($net)
    }

    #--------------------------------------------------------------------------
    # Bias device in the substrate
    #--------------------------------------------------------------------------

    synapse_device MNB sky130_fd_pr__nfet_01v8 $bias $xb $yc

    # middle column drain X, outer columns source IN
    set in_bias_y [expr {$yc + $cascode_track(IN)}]
    synapse_via1 $xb [expr {$yc + $cascode_track(X)}]
    synapse_via1 [expr {$xb - 0.48}] $in_bias_y
    synapse_via1 [expr {$xb + 0.48}] $in_bias_y
    synapse_track [expr {$left(IN) - 0.3}] [expr {$xb + 0.61}] $in_bias_y

    # both gate fingers to VDD around the right side of the ring
    synapse_paint metal1 [expr {$xb + 0.095}] [expr {$yc + 2.91}] [expr {$xb + 0.385}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb + 0.095}] [expr {$yc + 3.9}] [expr {$xb + 1.9}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb + 1.6}] [expr {$yc - 4.2}] [expr {$xb + 1.9}] [expr {$yc + 4.2}]
    synapse_paint metal1 [expr {$xb - 0.385}] [expr {$yc - 4.2}] [expr {$xb + 1.9}] [expr {$yc - 3.9}]
    synapse_paint metal1 [expr {$xb - 0.385}] [expr {$yc - 4.2}] [expr {$xb - 0.095}] [expr {$yc - 2.91}]
    synapse_via1 [expr {$xb + 1.75}] [expr {$yc + $cascode_track(VDD)}]

    # ptap ring to VSS on its left side
    set vss_x [expr {$xb - 1.05}]
    synapse_ring_tie $vss_x [expr {$yc - 2.5}] [expr {$yc + 2.5}]
    synapse_via1 $vss_x [expr {$yc + $cascode_track(VSS)}]
    synapse_track [expr {$left(VSS) - 0.3}] [expr {$vss_x + 0.15}] [expr {$yc + $cascode_track(VSS)}]

    #--------------------------------------------------------------------------
    # Slice decoder
    #--------------------------------------------------------------------------

    # columns: NOR2 (MD1 MD2 over MD3 MD4), INV (MD5 over MD6), NAND2 (MD7
    # MD8 over MD9 MD10); each column's two gates share one input
    set yp $synapse_logic_p_y
    set yn $synapse_logic_n_y
    set logic_p_row {MD1 MD2 MD5 MD7 MD8}
    set logic_n_row {MD3 MD4 MD6 MD9 MD10}
    set logic_input {WEIGHT1 WEIGHT0 WEIGHT1 WEIGHT1 WEIGHT0}
    set input_y(WEIGHT1) [expr {$yp - 2.6}]
    set input_y(WEIGHT0) [expr {$yp - 3.4}]
    for {set column 0} {$column < 5} {incr column} {
        set column_x($column) [expr {$synapse_logic_x + $column * $synapse_logic_pitch_x}]
        synapse_device [lindex $logic_p_row $column] sky130_fd_pr__pfet_01v8 $logic_p $column_x($column) $yp
        synapse_device [lindex $logic_n_row $column] sky130_fd_pr__nfet_01v8 $logic_n $column_x($column) $yn

        # gate of the pfet down to the gate of the nfet, then to its input
        synapse_paint metal1 [expr {$column_x($column) - 0.145}] [expr {$yn + 1.16}] \
            [expr {$column_x($column) + 0.145}] [expr {$yp - 1.205}]
        synapse_via1 $column_x($column) $input_y([lindex $logic_input $column])

        # the outer gate contacts grow to metal1's least area
        synapse_paint metal1 [expr {$column_x($column) - 0.145}] [expr {$yp + 1.205}] \
            [expr {$column_x($column) + 0.145}] [expr {$yp + 1.55}]
        synapse_paint metal1 [expr {$column_x($column) - 0.145}] [expr {$yn - 1.505}] \
            [expr {$column_x($column) + 0.145}] [expr {$yn - 1.16}]
    }
    synapse_track [expr {$column_x(0) - 0.3}] [expr {$column_x(3) + 0.3}] $input_y(WEIGHT1)
    synapse_track [expr {$column_x(1) - 0.3}] [expr {$column_x(4) + 0.3}] $input_y(WEIGHT0)

    # ring ties to the supply, with metal1 over to the source strips; the
    # nfet tie between MD4 and MD6 takes both their strips
    foreach {row_y tie_column tie_side strip_column strip_side} [list \
            $yp 0 -1 0 -1  $yp 2 -1 2 -1  $yp 3 -1 3 -1  $yp 4 1 4 1 \
            $yn 0 -1 0 -1  $yn 2 -1 2 -1  $yn 2 -1 1 1   $yn 4 1 4 1] {
        set ring_x  [expr {$column_x($tie_column) + $tie_side * 0.79}]
        set strip_x [expr {$column_x($strip_column) + $strip_side * 0.22}]
        synapse_ring_tie $ring_x [expr {$row_y - 0.9}] [expr {$row_y + 0.9}]
        synapse_paint metal1 [expr {min($ring_x, $strip_x) - 0.1}] [expr {$row_y - 0.8}] \
            [expr {max($ring_x, $strip_x) + 0.1}] [expr {$row_y + 0.8}]
    }

    # strips joined across a ring edge: NOR_MID, GATE3, GATE1 and NAND_MID
    foreach {row_y column} [list $yp 0 $yp 3 $yn 0 $yn 3] {
        synapse_paint metal1 [expr {$column_x($column) + 0.12}] [expr {$row_y - 0.8}] \
            [expr {$column_x([expr {$column + 1}]) - 0.12}] [expr {$row_y + 0.8}]
    }

    # outputs to the gate verticals on metal2
    foreach {row_y net strip_x} [list \
            $yp GATE1 [expr {$column_x(1) + 0.22}]  $yp GATE2 [expr {$column_x(2) + 0.22}]  $yp GATE3 [expr {$column_x(3) + 0.22}] \
            $yn GATE1 [expr {$column_x(0) + 0.22}]  $yn GATE2 [expr {$column_x(2) + 0.22}]  $yn GATE3 [expr {$column_x(3) - 0.22}]] {
        set y [expr {$row_y + $logic_track($net)}]
        synapse_via1 $strip_x $y
        synapse_track [expr {$gate_vertical($net) - 0.3}] [expr {$strip_x + 0.15}] $y
        synapse_via2 $gate_vertical($net) $y
    }

    # supplies from the outer right ring edges
    set supply_x [expr {$column_x(4) + 0.79}]
    synapse_via1 $supply_x [expr {$yp + $logic_track(SUPPLY)}]
    synapse_track [expr {$supply_x - 0.15}] [expr {$right(VDD) + 0.3}] [expr {$yp + $logic_track(SUPPLY)}]
    synapse_via1 $supply_x [expr {$yn + $logic_track(SUPPLY)}]
    synapse_track [expr {$supply_x - 0.15}] [expr {$synapse_logic_vss_x + 0.3}] [expr {$yn + $logic_track(SUPPLY)}]
    synapse_via2 $synapse_logic_vss_x [expr {$yn + $logic_track(SUPPLY)}]
    synapse_vertical $synapse_logic_vss_x [expr {$yn + $logic_track(SUPPLY) - 0.3}] [expr {$gate_track(VSS) + 0.25}]

    # gate verticals from the header tracks down to the nfet row
    foreach net {GATE1 GATE2 GATE3} {
        synapse_vertical $gate_vertical($net) [expr {$yn + $logic_track($net) - 0.3}] \
            [expr {$gate_track($net) + 0.25}]
    }

    #--------------------------------------------------------------------------
    # Verticals
    #--------------------------------------------------------------------------

    set logic_vdd [expr {$yp + $logic_track(SUPPLY)}]
    set span(VDD) [list [expr {$yh + $header_track(VDD)}] $track(VDD) [expr {$py + $track(VDD)}] \
                       [expr {$yc + $cascode_track(VDD)}]]
    set span(X)   [list $synapse_x_stub_y [expr {$yc + $cascode_track(X)}]]
    set span(X,right) [list $synapse_x_stub_y]
    set span(IN)  [list $in_bias_y $synapse_in_stub_y]
    set span(VSS) [list [expr {$yc + $cascode_track(VSS)}]]
    foreach net {DRAIN1 DRAIN2_0 DRAIN2_1 DRAIN2_2 DRAIN2_3} {
        set span($net) [list $track($net) [expr {$py + $track($net)}] [expr {$yc + $cascode_track($net)}]]
    }
    foreach net {SOURCE1 SOURCE2_0 SOURCE2_1 SOURCE2_2 SOURCE2_3} {
        set span($net) [list [expr {$yh + $header_track($net)}] $track($net) [expr {$py + $track($net)}]]
    }

    foreach net {VDD X IN VSS DRAIN1 DRAIN2_0 DRAIN2_1 DRAIN2_2 DRAIN2_3
                 SOURCE1 SOURCE2_0 SOURCE2_1 SOURCE2_2 SOURCE2_3} {
        set sides {}
        if {[info exists left($net)]}  { lappend sides left }
        if {[info exists right($net)]} { lappend sides right }
        foreach side $sides {
            set x [set ${side}($net)]
            set levels $span($net)
            if {[info exists span($net,$side)]} {
                set levels $span($net,$side)
            }
            if {$net eq "VDD" && $side eq "right"} {
                lappend levels $logic_vdd
            }
            set levels [lsort -real $levels]
            set bottom [expr {[lindex $levels 0] - 0.3}]
            if {$net eq "VSS"} {
                # the header gates' VSS track joins on metal3
                set bottom [expr {$gate_track(VSS) - 0.25}]
            }
            synapse_vertical $x $bottom [expr {[lindex $levels end] + 0.3}]
            foreach y $levels {
                # The bias track reaches the left vertical only; the right
                # one keeps its length so that both sides load IN alike.
                if {$net eq "IN" && $side eq "right" && $y == $in_bias_y} {
                    continue
                }
                synapse_via2 $x $y
            }
        }
    }

    #--------------------------------------------------------------------------
    # Labels
    #--------------------------------------------------------------------------

    set out_y [expr {$yc + $cascode_track(OUT)}]
    synapse_label VDD metal3 [expr {$right(VDD) - 0.3}] 12.0 [expr {$right(VDD) + 0.3}] 13.0 1
    synapse_label VSS metal1 [expr {$vss_x - 0.115}] [expr {$yc - 1.0}] [expr {$vss_x + 0.115}] [expr {$yc + 1.0}] 2
    synapse_label IN metal3 [expr {$right(IN) - 0.3}] 19.0 [expr {$right(IN) + 0.3}] 20.0 3
    synapse_label OUT metal2 [expr {$out_left + 1.0}] [expr {$out_y - 0.2}] [expr {$out_left + 2.0}] [expr {$out_y + 0.2}] 4
    synapse_label WEIGHT1 metal2 [expr {$column_x(0) - 0.2}] [expr {$input_y(WEIGHT1) - 0.2}] \
        [expr {$column_x(0) + 0.2}] [expr {$input_y(WEIGHT1) + 0.2}] 5
    synapse_label WEIGHT0 metal2 [expr {$column_x(4) - 0.2}] [expr {$input_y(WEIGHT0) - 0.2}] \
        [expr {$column_x(4) + 0.2}] [expr {$input_y(WEIGHT0) + 0.2}] 6
    synapse_label X metal3 [expr {$left(X) - 0.3}] 12.0 [expr {$left(X) + 0.3}] 13.0
    foreach net {DRAIN1 DRAIN2_0 DRAIN2_1 DRAIN2_2 DRAIN2_3} {
        synapse_label $net metal3 [expr {$right($net) - 0.3}] 12.0 [expr {$right($net) + 0.3}] 13.0
    }
    foreach net {SOURCE1 SOURCE2_0 SOURCE2_1 SOURCE2_2 SOURCE2_3} {
        synapse_label $net metal3 [expr {$left($net) - 0.3}] 0.0 [expr {$left($net) + 0.3}] 1.0
    }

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

    # 2 x 2 MIM square centred on the origin, tops and bottoms joined. Each
    # top plate is contacted by one 2 um column of MIM contacts under a
    # metal4 strap, because the extraction counts metal4 over the plate as
    # load on VMEM (84 aF/um2). A full plate cost about 70 fF more.
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w    15.62
    dict set params l    15.62
    dict set params nx   2
    dict set params ny   2
    dict set params ccov 13
    membrane_place sky130_fd_pr__cap_mim_m3_1 xc1 $params 0 0

    # Reset switch at the VMEM corner. The generator's w is per finger and
    # its two gate contacts sit at opposite ends.
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w     9
    dict set params l     0.15
    dict set params nf    2
    dict set params viagl 100
    dict set params viagr 100
    dict set params gtc   0
    dict set params gbc   0
    set nx -22.0
    set ny 12.0
    set half 4.5    ;# half a finger; the wiring keys on the finger ends
    membrane_place sky130_fd_pr__nfet_01v8 xm1 $params $nx $ny

    # sources to the guard ring metal
    membrane_rect metal1 [expr {$nx - 0.935}] [expr {$ny - 0.3}] [expr {$nx - 0.595}] [expr {$ny + 0.3}]
    membrane_rect metal1 [expr {$nx + 0.595}] [expr {$ny - 0.3}] [expr {$nx + 0.935}] [expr {$ny + 0.3}]

    # drain out of the top, clear of the source strip and gate pad; the jog
    # overlaps the strip's end to leave no neck
    membrane_rect metal1 [expr {$nx - 0.225}] [expr {$ny + $half - 0.4}] [expr {$nx - 0.045}] [expr {$ny + $half + 0.9}]
    membrane_rect metal1 [expr {$nx - 0.645}] [expr {$ny + $half + 0.9}] [expr {$nx - 0.045}] [expr {$ny + $half + 1.5}]
    membrane_stack [expr {$nx - 0.545}] [expr {$ny + $half + 1.0}]

    # VMEM on metal4 from the drain to the top plates
    set vmem_top 19.5
    membrane_rect metal4 [expr {$nx - 0.645}] [expr {$ny + $half + 0.9}] [expr {$nx - 0.045}] $vmem_top
    membrane_rect metal4 [expr {$nx - 0.645}] 18.5 8.87 $vmem_top
    membrane_rect metal4 -10.33 17.0 -9.81 18.5
    membrane_rect metal4 8.35 17.0 8.87 18.5

    # gate pads out of both ends, joined on metal2 around the right side
    membrane_rect metal1 [expr {$nx + 0.095}] [expr {$ny + $half + 0.16}] [expr {$nx + 0.385}] [expr {$ny + $half + 2.3}]
    membrane_rect metal1 [expr {$nx + 0.095}] [expr {$ny + $half + 1.9}] [expr {$nx + 0.6}] [expr {$ny + $half + 2.3}]
    membrane_rect via1   [expr {$nx + 0.15}]  [expr {$ny + $half + 1.9}] [expr {$nx + 0.55}] [expr {$ny + $half + 2.3}]
    membrane_rect metal1 [expr {$nx - 0.385}] [expr {$ny - $half - 2.3}] [expr {$nx - 0.095}] [expr {$ny - $half - 0.16}]
    membrane_rect metal1 [expr {$nx - 0.385}] [expr {$ny - $half - 2.3}] [expr {$nx + 0.1}] [expr {$ny - $half - 1.9}]
    membrane_rect via1   [expr {$nx - 0.35}]  [expr {$ny - $half - 2.3}] [expr {$nx + 0.05}] [expr {$ny - $half - 1.9}]
    membrane_rect metal2 [expr {$nx - 0.35}]  [expr {$ny - $half - 2.3}] [expr {$nx + 2.0}] [expr {$ny - $half - 1.9}]
    membrane_rect metal2 [expr {$nx + 1.6}]   [expr {$ny - $half - 2.3}] [expr {$nx + 2.0}] [expr {$ny + $half + 2.3}]
    membrane_rect metal2 [expr {$nx + 0.15}]  [expr {$ny + $half + 1.9}] [expr {$nx + 2.0}] [expr {$ny + $half + 2.3}]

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
# Comparator: input pair, loads, tail and second stage
#==============================================================================

#------------------------------------------------------------------------------
# Floor plan (um)
#------------------------------------------------------------------------------

# The tail row lies above the pair and the loads below it, so x and y drop
# straight to the loads without crossing a P row. M7 and M6 stand in a row
# of their own beside M8, with b on one straight track from M5 to M6.
# Units of one row abut on their guard rings, so every pitch is a
# FIXED_BBOX width. Rings of different devices never share an edge, because
# their contact rows do not line up (licon.2).
set comparator_axis_x   40.98   ;# pair, loads and the x riser
set comparator_pair_y   -5.16   ;# rings 0.5 um below the tail row, N-wells merged
set comparator_load_y   -12.76  ;# ring gap to the pair's N-well as to a P row

# pair unit (one of two fingers), loads, second stage and its P load
set comparator_pair_l   0.45
set comparator_load_w   6
set comparator_load_l   0.75
set comparator_m6_w     2
set comparator_m6_l     0.5
set comparator_m6_nf    5

# pair row, left to right, A = M1 and B = M2
set comparator_pair_row {DUMMY_PL M1A M2A M2B M1B DUMMY_PR}

# tail row: name, fingers, left edge
set comparator_tail_row {
    MTA 15 20.49
    MTB 15 40.98
}

# M5 and M8 beside the loads, offsets from the axis
set comparator_m5_dx 3.47
set comparator_m8_dx 5.57
set comparator_m5_w  1.8
set comparator_m7_x  49.9       ;# N-well joined to the pair's

# metal2 tracks over the pair row, offsets from its centre. INN lies on the
# side away from the loads, so that the y riser does not cross it.
set comparator_pair_track {INN 2.32 tail 1.05 x 0.35 y -0.35 INP -2.32}

# metal2 tracks over a P row, offsets from its centre
set comparator_row_track {VDD -0.6 drain 0.6}

# metal3 risers
set comparator_riser {VDD 34.22 tail 38.56 x 40.98 y 42.6 M6_VBP 52.5 M6_VDD 54.5}

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

proc comparator_paint {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}

# via1 of 0.26 um on a 0.32 um metal1 pad, with a 0.4 um metal2 pad
proc comparator_via1 {x y} {
    comparator_paint metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    comparator_paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    comparator_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 of 0.28 um; the metal3 pad meets the 0.24 um2 minimum area
proc comparator_via2 {x y} {
    comparator_paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    comparator_paint metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    comparator_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal2 track 0.4 um high
proc comparator_track {x1 x2 y} {
    comparator_paint metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# metal3 riser 0.6 um wide between two vias
proc comparator_riser {x y1 y2} {
    set low  [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    comparator_paint metal3 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
    comparator_via2 $x $y1
    comparator_via2 $x $y2
}

# guard ring side tied through mcon to a 0.23 um metal1 strip; the mcon
# row stops short of the ends for the metal1 end enclosure (m1.5) and, at a
# corner shared with another side, for the mcon spacing (mcon.2)
proc comparator_ring {x1 y1 x2 y2 {inset 0.1}} {
    if {$x2 - $x1 > $y2 - $y1} {
        comparator_paint viali [expr {$x1 + $inset}] [expr {$y1 - 0.085}] [expr {$x2 - $inset}] [expr {$y1 + 0.085}]
        comparator_paint metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.115}] [expr {$x2 + 0.03}] [expr {$y1 + 0.115}]
    } else {
        comparator_paint viali [expr {$x1 - 0.085}] [expr {$y1 + $inset}] [expr {$x1 + 0.085}] [expr {$y2 - $inset}]
        comparator_paint metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.03}] [expr {$x1 + 0.115}] [expr {$y2 + 0.03}]
    }
}

# metal1 over a gate contact left unused, which alone is under the
# 0.083 um2 minimum area
proc comparator_pad {x y1 y2} {
    comparator_paint metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# kit device whose own origin lands on x, y
proc comparator_place {device instance params x y} {
    set cell [magic::gencell_makecell sky130::$device {*}$params]
    lassign [cellname list property $cell FIXED_BBOX] llx lly
    box values [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}] \
        [expr {round($x * 200) + $llx}] [expr {round($y * 200) + $lly}]
    getcell $cell
    identify $instance
    return [expr {([lindex [cellname list property $cell FIXED_BBOX] 2] - $llx) / 200.0}]
}

proc comparator_pin {name layer x1 y1 x2 y2 {port 0}} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc comparator_params {device w l nf} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w  $w
    dict set params l  $l
    dict set params nf $nf
    return $params
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------

# P unit strips alternate from VDD on the left at a pitch of L + 0.29 um,
# and the odd ones take the row's drain track. Returns the row's right edge.
proc comparator_p_row {name fingers left y {w 2} {l 1}} {
    global comparator_row_track
    array set track $comparator_row_track
    set unit  [comparator_params pfet_01v8_lvt $w $l $fingers]
    set pitch [expr {$l + 0.29}]
    set width [expr {$pitch * $fingers + 1.14}]
    comparator_place sky130_fd_pr__pfet_01v8_lvt $name $unit [expr {$left + $width / 2}] $y
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$left + 0.57 + $pitch * $strip}]
        if {$strip % 2 == 0} {
            comparator_via1 $sx [expr {$y + $track(VDD)}]
        } else {
            comparator_via1 $sx [expr {$y + $track(drain)}]
        }
    }
    return [expr {$left + $width}]
}

proc draw_comparator {} {
    global comparator_axis_x comparator_pair_y comparator_load_y
    global comparator_pair_row comparator_tail_row comparator_m5_dx comparator_m8_dx
    global comparator_m5_w comparator_m7_x comparator_pair_l comparator_load_w comparator_load_l
    global comparator_m6_w comparator_m6_l comparator_m6_nf
    global comparator_pair_track comparator_row_track comparator_riser

    load comparator
    select top cell
    delete

    array set pair_track $comparator_pair_track
    array set row_track $comparator_row_track
    array set riser $comparator_riser
    set xa $comparator_axis_x
    set yp $comparator_pair_y
    set yl $comparator_load_y
    set ys [expr {$yl + 0.6}]          ;# M5 and M8
    set y_track [expr {$yl - 1.4}]     ;# load drain to M5 gate
    set vss_y [expr {$yl - $comparator_load_w / 2.0 - 0.785}]   ;# bottom side of the load ring
    set b_y [expr {$ys + 0.75}]
    set yc [expr {$b_y - $row_track(drain)}]   ;# M7 and M6 row

    # w is a finger's width in the generator
    set pair   [comparator_params pfet_01v8_lvt 4 $comparator_pair_l 2]
    set driver [comparator_params pfet_01v8_lvt 2 0.35 1]
    set load   [comparator_params nfet_01v8_lvt $comparator_load_w $comparator_load_l 1]
    set stage  [comparator_params nfet_01v8_lvt $comparator_m5_w 0.15 1]
    set output [comparator_params nfet_01v8 0.42 0.15 1]

    # pair strip pitch and unit pitch; load strip offset, half width and
    # gate contact level
    set strip  [expr {$comparator_pair_l + 0.29}]
    set unit   [expr {2 * $strip + 1.14}]
    set ls     [expr {$comparator_load_l / 2 + 0.145}]
    set lh     [expr {$comparator_load_l / 2 + 0.715}]
    set lg     [expr {$comparator_load_w / 2.0 + 0.16}]

    #--------------------------------------------------------------------------
    # Tail: 30 P units in one row over the pair
    #--------------------------------------------------------------------------

    set row_left [lindex $comparator_tail_row 2]
    foreach {name fingers left} $comparator_tail_row {
        set row_end [comparator_p_row $name $fingers $left 0]
    }
    comparator_paint metal1 [expr {$row_left + 0.735}] -1.475 [expr {$row_end - 0.735}] -1.155
    comparator_track [expr {$row_left + 0.37}] [expr {$row_end - 0.37}] $row_track(VDD)
    comparator_track [expr {$row_left + 1.66}] [expr {$row_end - 0.37}] $row_track(drain)

    # N-well ring to VDD along the bottom, strapped to the VDD track
    comparator_ring $row_left -1.83 $row_end -1.83
    comparator_via1 $xa -1.83
    comparator_paint metal2 [expr {$xa - 0.2}] -1.83 [expr {$xa + 0.2}] $row_track(VDD)

    #--------------------------------------------------------------------------
    # Input pair with dummies
    #--------------------------------------------------------------------------

    set last [expr {[llength $comparator_pair_row] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set name [lindex $comparator_pair_row $index]
        set x [expr {$xa + ($index - $last / 2.0) * $unit}]
        comparator_place sky130_fd_pr__pfet_01v8_lvt $name $pair $x $yp
        set outer_left  [expr {$x - $strip}]
        set outer_right [expr {$x + $strip}]

        # gate bars on both ends of every unit keep the pair alike
        set bar [expr {$strip / 2 + 0.155}]
        comparator_paint metal1 [expr {$x - $bar}] [expr {$yp + 2.16}] [expr {$x + $bar}] [expr {$yp + 2.48}]
        comparator_paint metal1 [expr {$x - $bar}] [expr {$yp - 2.48}] [expr {$x + $bar}] [expr {$yp - 2.16}]
        switch -glob $name {
            M1* {
                comparator_via1 $outer_left  [expr {$yp + $pair_track(tail)}]
                comparator_via1 $outer_right [expr {$yp + $pair_track(tail)}]
                comparator_via1 $x [expr {$yp + $pair_track(x)}]
                comparator_via1 $x [expr {$yp + $pair_track(INP)}]
            }
            M2* {
                comparator_via1 $outer_left  [expr {$yp + $pair_track(tail)}]
                comparator_via1 $outer_right [expr {$yp + $pair_track(tail)}]
                comparator_via1 $x [expr {$yp + $pair_track(y)}]
                comparator_via1 $x [expr {$yp + $pair_track(INN)}]
            }
            DUMMY* {
                # strips and gates shorted and taken up to the ring
                comparator_paint metal1 [expr {$x - $strip - 0.115}] [expr {$yp + 1.7}] [expr {$x + $strip + 0.115}] [expr {$yp + 2.48}]
                comparator_paint metal1 [expr {$x - 0.2}] [expr {$yp + 2.48}] [expr {$x + 0.2}] [expr {$yp + 2.9}]
            }
        }
    }
    set m1_left  [expr {$xa - 1.5 * $unit}]
    set m1_right [expr {$xa + 1.5 * $unit}]
    set m2_left  [expr {$xa - 0.5 * $unit}]
    set m2_right [expr {$xa + 0.5 * $unit}]
    set pair_left  [expr {$xa - 3 * $unit}]
    set pair_right [expr {$xa + 3 * $unit}]

    # row tracks; y runs on to its riser
    comparator_track [expr {$m1_left - $strip - 0.2}] [expr {$m1_right + $strip + 0.2}] [expr {$yp + $pair_track(tail)}]
    comparator_track [expr {$m1_left - 0.2}] [expr {$m1_right + 0.2}] [expr {$yp + $pair_track(x)}]
    comparator_track [expr {$m2_left - 0.2}] [expr {$riser(y) + 0.3}] [expr {$yp + $pair_track(y)}]
    comparator_track [expr {$m1_left - 0.2}] [expr {$m1_right + 0.2}] [expr {$yp + $pair_track(INP)}]
    comparator_track [expr {$m2_left - 0.2}] [expr {$m2_right + 0.2}] [expr {$yp + $pair_track(INN)}]

    # N-well ring to VDD along the top, up to the tail row's VDD track
    comparator_ring $pair_left [expr {$yp + 2.83}] $pair_right [expr {$yp + 2.83}]
    comparator_via1 $riser(VDD) [expr {$yp + 2.83}]
    comparator_riser $riser(VDD) $row_track(VDD) [expr {$yp + 2.83}]

    #--------------------------------------------------------------------------
    # Loads M3 and M4 side by side
    #--------------------------------------------------------------------------

    set m3_x [expr {$xa - $lh}]
    set m4_x [expr {$xa + $lh}]
    comparator_place sky130_fd_pr__nfet_01v8_lvt M3 $load $m3_x $yl
    comparator_place sky130_fd_pr__nfet_01v8_lvt M4 $load $m4_x $yl

    # gate bar x over both, M3's inner strip is its drain
    comparator_paint metal1 [expr {$m3_x - 0.23}] [expr {$yl + $lg}] [expr {$m4_x + 0.23}] [expr {$yl + $lg + 0.32}]
    comparator_paint metal1 [expr {$m3_x + $ls - 0.115}] [expr {$yl + $lg - 0.26}] \
        [expr {$m3_x + $ls + 0.115}] [expr {$yl + $lg + 0.04}]
    comparator_via1 $xa [expr {$yl + $lg + 0.16}]

    # M4's inner strip is y
    comparator_via1 [expr {$m4_x - $ls}] $y_track

    # sources to the ring sides
    set ring_left  [expr {$m3_x - $lh}]
    set ring_right [expr {$m4_x + $lh}]
    set ring_half  [expr {$comparator_load_w / 2.0 + 0.785}]
    comparator_paint metal1 [expr {$ring_left - 0.115}] [expr {$yl - 0.3}] [expr {$m3_x - $ls + 0.115}] [expr {$yl + 0.3}]
    comparator_paint metal1 [expr {$m4_x + $ls - 0.115}] [expr {$yl - 0.3}] [expr {$ring_right + 0.115}] [expr {$yl + 0.3}]
    comparator_ring $ring_left [expr {$yl - $ring_half}] $ring_left [expr {$yl + $ring_half}]
    comparator_ring $ring_right [expr {$yl - $ring_half}] $ring_right [expr {$yl + $ring_half}]
    comparator_ring $ring_left $vss_y $ring_right $vss_y 0.4

    #--------------------------------------------------------------------------
    # Second stage M5 and output pull-down M8
    #--------------------------------------------------------------------------

    # The generator's contacts and ring follow the finger width.
    set m5 [expr {$xa + $comparator_m5_dx}]
    set m8 [expr {$xa + $comparator_m8_dx}]
    set m5_gate [expr {$comparator_m5_w / 2 + 0.16}]
    set m5_ring [expr {$comparator_m5_w / 2 + 0.785}]
    comparator_place sky130_fd_pr__nfet_01v8_lvt M5 $stage $m5 $ys
    comparator_pad $m5 [expr {$ys + $m5_gate}] [expr {$ys + $m5_gate + 0.32}]

    # gate down over the ring to the y track, drain strip straight to b
    comparator_paint metal1 [expr {$m5 - 0.16}] [expr {$y_track - 0.16}] [expr {$m5 + 0.16}] [expr {$ys - $m5_gate}]
    comparator_via1 $m5 $y_track
    comparator_via1 [expr {$m5 + 0.22}] $b_y
    comparator_paint metal1 [expr {$m5 - 0.79 - 0.115}] [expr {$ys - 0.3}] [expr {$m5 - 0.105}] [expr {$ys + 0.3}]
    comparator_ring [expr {$m5 - 0.79}] [expr {$ys - $m5_ring}] [expr {$m5 - 0.79}] [expr {$ys + $m5_ring}]

    comparator_place sky130_fd_pr__nfet_01v8 M8 $output $m8 $ys
    comparator_pad $m8 [expr {$ys - 0.69}] [expr {$ys - 0.37}]

    # gate contact widened up to b
    comparator_paint metal1 [expr {$m8 - 0.16}] [expr {$ys + 0.37}] [expr {$m8 + 0.16}] [expr {$b_y + 0.16}]
    comparator_via1 $m8 $b_y
    comparator_paint metal1 [expr {$m8 - 0.79 - 0.115}] [expr {$ys - 0.16}] [expr {$m8 - 0.105}] [expr {$ys + 0.16}]
    comparator_ring [expr {$m8 - 0.79}] [expr {$ys - 0.995}] [expr {$m8 - 0.79}] [expr {$ys + 0.995}]

    # y track and VSS bus under the rings
    comparator_track [expr {$m4_x - $ls - 0.2}] [expr {$m5 + 0.2}] $y_track
    comparator_paint metal1 [expr {$ring_right - 0.115}] [expr {$vss_y - 0.115}] \
        [expr {$m8 - 0.79 + 0.115}] [expr {$vss_y + 0.115}]
    foreach side_x [list [expr {$m5 - 0.79}] [expr {$m8 - 0.79}]] {
        comparator_paint metal1 [expr {$side_x - 0.115}] [expr {$vss_y - 0.115}] \
            [expr {$side_x + 0.115}] [expr {$ys - 0.9}]
    }

    #--------------------------------------------------------------------------
    # Inverter pull-up M7 and second-stage load M6 in one P row
    #--------------------------------------------------------------------------

    # M7's left strip is OUT and its top gate contact takes b; M6 follows
    # with VDD on its first strip, next to M7's source.
    set m7 $comparator_m7_x
    set m6_left [expr {$m7 + 0.89}]
    comparator_place sky130_fd_pr__pfet_01v8_lvt M7 $driver $m7 $yc
    set m6_right [comparator_p_row M6 $comparator_m6_nf $m6_left $yc $comparator_m6_w $comparator_m6_l]
    comparator_via1 [expr {$m7 + 0.32}] [expr {$yc + $row_track(VDD)}]
    comparator_via1 $m7 [expr {$yc + 1.32}]
    comparator_pad $m7 [expr {$yc - 1.475}] [expr {$yc - 1.155}]
    comparator_paint metal1 [expr {$m6_left + 0.735}] [expr {$yc - 1.475}] \
        [expr {$m6_right - 0.735}] [expr {$yc - 1.155}]

    # b from M5 along the row to M6's last strip. OUT stays on metal1 from
    # M8's drain to M7's, under b, because every fF between them counts
    # about ten times through the inverter's gain.
    comparator_track [expr {$m5 + 0.02}] [expr {$m6_right - 0.37}] $b_y
    comparator_paint metal2 [expr {$m7 - 0.2}] $b_y [expr {$m7 + 0.2}] [expr {$yc + 1.32}]
    comparator_paint metal1 [expr {$m8 + 0.105}] [expr {$ys - 0.16}] [expr {$m7 - 0.2}] [expr {$ys + 0.16}]
    comparator_track [expr {$m7 + 0.12}] [expr {$m6_right - 0.37}] [expr {$yc + $row_track(VDD)}]

    # The N-well meets the pair's at the corner, where two wells would need
    # 1.27 um between them (nwell.2a).
    comparator_paint nwell [expr {$pair_right - 0.6}] [expr {$yc + 1.4}] [expr {$m7 - 0.4}] [expr {$yp - 2.6}]

    # N-well ring to VDD along the bottom
    comparator_ring [expr {$m7 - 0.89}] [expr {$yc - 1.83}] $m6_right [expr {$yc - 1.83}]
    comparator_via1 $m6_left [expr {$yc - 1.83}]
    comparator_paint metal2 [expr {$m6_left - 0.2}] [expr {$yc - 1.83}] [expr {$m6_left + 0.2}] \
        [expr {$yc + $row_track(VDD)}]

    #--------------------------------------------------------------------------
    # Risers
    #--------------------------------------------------------------------------

    comparator_riser $riser(tail) $row_track(drain) [expr {$yp + $pair_track(tail)}]
    comparator_riser $riser(x)    [expr {$yl + $lg + 0.16}] [expr {$yp + $pair_track(x)}]
    comparator_riser $riser(y)    $y_track [expr {$yp + $pair_track(y)}]

    # VBP and VDD of the M6 row from the tail row
    comparator_via1 $riser(M6_VBP) -1.315
    comparator_via1 $riser(M6_VBP) [expr {$yc - 1.315}]
    comparator_riser $riser(M6_VBP) -1.315 [expr {$yc - 1.315}]
    comparator_riser $riser(M6_VDD) $row_track(VDD) [expr {$yc + $row_track(VDD)}]

    #--------------------------------------------------------------------------
    # Labels
    #--------------------------------------------------------------------------

    set pin_x [expr {$row_left + 4.5}]
    comparator_pin VDD metal2 $pin_x [expr {$row_track(VDD) - 0.2}] [expr {$pin_x + 1.0}] [expr {$row_track(VDD) + 0.2}] 1
    comparator_pin VSS metal1 40.0 [expr {$vss_y - 0.115}] 41.0 [expr {$vss_y + 0.115}] 2
    comparator_pin INP metal2 [expr {$xa - 0.5}] [expr {$yp + $pair_track(INP) - 0.2}] \
        [expr {$xa + 0.5}] [expr {$yp + $pair_track(INP) + 0.2}] 3
    comparator_pin INN metal2 [expr {$xa - 0.5}] [expr {$yp + $pair_track(INN) - 0.2}] \
        [expr {$xa + 0.5}] [expr {$yp + $pair_track(INN) + 0.2}] 4
    comparator_pin VBP metal1 $pin_x -1.475 [expr {$pin_x + 1.0}] -1.155 5
    comparator_pin OUT metal1 [expr {$m8 + 1.0}] [expr {$ys - 0.16}] [expr {$m8 + 1.6}] [expr {$ys + 0.16}] 6
    comparator_pin tail metal2 [expr {$xa - 0.5}] [expr {$yp + $pair_track(tail) - 0.2}] \
        [expr {$xa + 0.5}] [expr {$yp + $pair_track(tail) + 0.2}]
}

#==============================================================================
# Output
#==============================================================================

set out_dir    [pwd]
set cells      {synapse membrane comparator}
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set cells $env(CELLS)
}

foreach cell $cells {
    if {[info commands draw_$cell] eq ""} {
        puts stderr "core.tcl: no cell $cell is drawn here"
        exit 1
    }
    draw_$cell
    load $cell
    gds write $out_dir/$cell.gds
}
quit -noprompt
