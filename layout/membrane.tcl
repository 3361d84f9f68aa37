#------------------------------------------------------------------------------
# membrane.tcl   Membrane MIM square and reset switch
#------------------------------------------------------------------------------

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
