drc off
cellname create vco_core
load vco_core

proc ongrid {v} {
    return [expr {round($v * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

# a rectangle and its mirror image about the axis of the core
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {260 - $x2}] $y1 [expr {260 - $x1}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# square cuts and pads centred at x y
proc stack {x y layers} {
    foreach layer $layers {
        set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16 metal1 0.17 metal2 0.2} $layer]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# a via1 on its metal1 pad, then the layers given
proc via {x y {layers {}}} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    stack $x $y [list via1 {*}$layers]
}

# a kit device with its lower left corner at x y, flipped left to right on request
proc device {type params x y {flip 0}} {
    box 0 0 0 0
    set cell [magic::gencell_create $type sky130 $params]
    select cell $cell
    if {$flip} {sideways}
    set b [select bbox]
    move e [ongrid [expr {$x - [lindex $b 0] * 0.005}]]um
    move n [ongrid [expr {$y - [lindex $b 1] * 0.005}]]um
    select clear
}

# a device and its mirror image
proc mirrored {type params x y width} {
    device $type $params $x $y
    device $type $params [expr {260 - $x - $width}] $y 1
}

# a wider pad with a via over the end contact of a poly resistor, from its lower left corner
proc resistor_end {x y {painter rect}} {
    $painter metal1 $x $y [expr {$x + 0.51}] [expr {$y + 2.1}]
    $painter via1 $x [expr {$y + 0.44}] [expr {$x + 0.51}] [expr {$y + 1.74}]
}

# make each generator cell once, to be placed by its origin with getcell,
# since gencell_create places an instance by the cell's fixed box
proc generate {devices} {
    box 0 0 0 0
    set cells {}
    foreach {name device parameters} $devices {
        set instance [magic::gencell_create $device sky130 $parameters]
        lappend cells $name [instance list celldef $instance]
        select cell $instance
        delete
    }
    return $cells
}

proc draw_bank {} {
    set saved_units [units]
    cellname create bank
    pushstack bank
    units microns

    set devices {
        mim4 sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5 ny 4}
        mim2 sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5 ny 2}
        mim1 sky130_fd_pr__cap_mim_m3_1 {w 5.5 l 5.5 ny 1}
        pull sky130_fd_pr__pfet_01v8 {w 0.42 l 1}
    }
    foreach k {0 1 2 3} {
        set fingers [expr {1 << $k}]
        lappend devices series$k sky130_fd_pr__nfet_01v8 [list w 1.5 l 0.15 nf [expr {4 * $fingers}]]
        lappend devices shunt$k sky130_fd_pr__nfet_01v8 [list w 1.5 l 0.15 nf $fingers topc [expr {$fingers > 1}]]
    }
    array set cell [generate $devices]

    # capacitor columns, bit 3 next to the switches
    # space the columns 1.34 um, the gap capm.11 asks between a capacitor and unrelated metal3
    set base 6.2
    foreach side {-1 1} orient {0 h} {
        foreach offset {24.22 32.92 41.62} {
            getcell $cell(mim4) $orient child 0 0 parent [expr {55 + $side * $offset}]um 19.8um
        }
        getcell $cell(mim2) $orient child 0 0 parent [expr {55 + $side * 50.32}]um 19.8um
        getcell $cell(mim1) $orient child 0 0 parent [expr {55 + $side * 50.32}]um 30.45um
    }

    # top plates to the coil buses
    foreach side {-1 1} {
        foreach offset {24.22 32.92 41.62 50.32} bottom {33.9 33.9 33.9 26.8} {
            rect metal4 [expr {55 + $side * ($offset + 0.47)}] $bottom [expr {55 + $side * ($offset + 0.99)}] 34.4
        }
        rect metal4 [expr {55 + $side * 20.54}] 34.3 [expr {55 + $side * 54}] 37
    }

    # rails
    rect metal3 0 0.5 110 2.5
    rect metal3 0 3 110 5

    # one row of switches per bit, level with its bank track
    foreach k {3 2 1 0} column {32.92 41.62 50.32 50.32} {
        set gate [expr {$base + 7.1 * (3 - $k) + 1.0}]
        set middle [expr {$gate + 1.025}]
        set pullup [expr {$gate + 0.53}]
        set fingers [expr {1 << $k}]
        set series_edge [expr {0.96 * $fingers}]
        set series_ring [expr {$series_edge + 0.655}]
        set shunt_edge [expr {$fingers == 1 ? 0.22 : 0.24 * $fingers}]
        set shunt_ring [expr {$shunt_edge + 0.655}]
        set shunt [expr {$series_ring + $shunt_ring + 0.6}]

        getcell $cell(series$k) 0 child 0 0 parent 55um ${middle}um
        foreach side {-1 1} {
            getcell $cell(shunt$k) 0 child 0 0 parent [expr {55 + $side * $shunt}]um ${middle}um
            getcell $cell(pull) 0 child 0 0 parent [expr {55 + $side * 16}]um ${pullup}um
        }

        # poly bars join the interleaved gates, bottom pads join the row
        set joined [list 55 $series_edge]
        if {$fingers > 1} {
            lappend joined [expr {55 - $shunt}] $shunt_edge [expr {55 + $shunt}] $shunt_edge
        }
        foreach {centre edge} $joined {
            rect poly [expr {$centre - $edge + 0.075}] [expr {$gate - 0.165}] [expr {$centre + $edge - 0.075}] [expr {$gate + 0.2}]
            rect metal1 [expr {$centre - $edge + 0.095}] [expr {$gate + 1.935}] [expr {$centre + $edge - 0.095}] [expr {$gate + 2.165}]
        }
        rect metal1 38.52 [expr {$gate - 0.115}] 71.48 [expr {$gate + 0.115}]

        # series switch, bank p on even strips and bank n on odd ones
        for {set i 0} {$i <= 4 * $fingers} {incr i} {
            via [expr {55 - $series_edge + 0.48 * $i}] [expr {$i % 2 ? $gate + 0.63 : $gate + 1.35}]
        }
        rect metal2 [expr {55 - $series_edge + 0.35}] [expr {$gate + 0.45}] [expr {55 + $series_edge + 0.7}] [expr {$gate + 0.8}]
        rect metal2 [expr {55 + $series_edge + 0.45}] [expr {$gate + 0.45}] [expr {55 + $series_edge + 0.7}] [expr {$gate + 1.6}]

        # bank tracks from the plates past the pull-up to the switches
        set track [expr {$gate + 1.35}]
        rect metal2 [expr {55 - $column + 2.35}] [expr {$track - 0.25}] [expr {55 + $series_edge + 0.16}] [expr {$track + 0.25}]
        rect metal2 [expr {55 + $series_edge + 0.45}] [expr {$track - 0.25}] [expr {55 + $column - 2.35}] [expr {$track + 0.25}]
        set columns [expr {$k == 3 ? {24.22 32.92} : $column}]
        foreach side {-1 1} {
            foreach offset $columns {
                rect via2 [expr {55 + $side * ($offset - 2.4)}] [expr {$track - 0.14}] [expr {55 + $side * ($offset - 2.9)}] [expr {$track + 0.14}]
            }

            # shunt with vss on odd strips, its ring joined to the switch's
            # keep the two rings 0.6 um apart, as Magic refuses contacts that overlap between subcells
            for {set i 0} {$i <= $fingers} {incr i} {
                set offset [expr {$shunt - ($fingers == 1 ? 0.44 * $i - 0.22 : 0.48 * $i - 0.24 * $fingers)}]
                via [expr {55 + $side * $offset}] [expr {$i % 2 ? $gate + 0.63 : $gate + 1.35}]
            }
            set inner [expr {$fingers == 1 ? $shunt - 0.35 : $shunt - $shunt_edge + 0.35}]
            set outer [expr {$shunt + $shunt_ring - 0.085}]
            rect metal2 [expr {55 + $side * $inner}] [expr {$gate + 0.45}] [expr {55 + $side * ($outer + 0.17)}] [expr {$gate + 0.8}]
            stack [expr {55 + $side * $outer}] [expr {$gate + 0.625}] {metal1 mcon via1}
            rect metal1 [expr {55 + $side * ($series_ring - 0.23)}] [expr {$gate + 2.235}] [expr {55 + $side * ($series_ring + 0.83)}] [expr {$gate + 2.465}]
            foreach shift {-0.085 0.685} {stack [expr {55 + $side * ($series_ring + $shift)}] [expr {$gate + 2.35}] mcon}

            # pull-up drain to the track, source to vbank, ring to vdd
            rect metal2 [expr {55 + $side * 15.225}] [expr {$pullup - 0.16}] [expr {55 + $side * 15.485}] [expr {$gate + 1.1}]
            via [expr {55 + $side * 15.355}] $pullup
            stack [expr {55 + $side * 16.645}] $pullup {metal1 metal2 via1 via2}
            stack [expr {55 + $side * 14.785}] $pullup {metal1 metal2 via1 via2 mcon}
        }

        # vss from the ring above the series switch
        stack 55 [expr {$gate + 2.56}] {metal1 metal2 mcon via1 via2}

        # band line from the gap between shunt and switch down to the bottom edge
        set band [expr {55 - $series_ring - 0.3}]
        rect metal1 [expr {$band - 0.16}] [expr {$gate - 0.13}] [expr {$band + 0.16}] [expr {$gate + 0.13}]
        stack $band $gate {metal2 via1 via2}
        rect metal3 [expr {$band - 0.17}] 5.43 [expr {$band + 0.17}] [expr {$gate + 0.17}]
        rect metal2 [expr {$band - 0.17}] 0 [expr {$band + 0.17}] 5.8
        stack $band 5.6 via2
        pin band$k metal2 [expr {$band - 0.17}] 0 [expr {$band + 0.17}] 1
    }

    # vss line from its rail, vdd lines hopping under it
    rect metal3 54.75 4.9 55.25 [expr {$base + 21.3 + 1.0 + 2.56 + 0.17}]
    foreach side {-1 1} {
        set x [expr {55 + $side * 14.785}]
        rect metal3 [expr {$x - 0.25}] 5.43 [expr {$x + 0.25}] [expr {$base + 21.3 + 1.53 + 0.17}]
        rect metal2 [expr {$x - 0.2}] 1.33 [expr {$x + 0.2}] 5.77
        stack $x 5.6 via2
        stack $x 1.5 via2
        rect metal3 [expr {55 + $side * 16.395}] [expr {$base + 1.53 - 0.17}] [expr {55 + $side * 16.895}] 32.2
    }
    rect metal3 38.105 31.7 71.895 32.2
    rect metal3 54.75 31.7 55.25 37

    # ports
    pin coilp metal4 1 34.3 34.46 37
    pin coiln metal4 75.54 34.3 109 37
    pin vbank metal3 54.75 36 55.25 37
    pin vss metal3 0 3 110 5
    pin vdd metal3 0 0.5 110 2.5

    popstack
    units {*}$saved_units
}

proc draw_proportional {} {
    set saved_units [units]
    cellname create proportional
    pushstack proportional
    units microns

    array set cell [generate {
        varactor sky130_fd_pr__cap_var_lvt {w 5 l 0.18 nf 2 botc 0 guard 0}
        inverter_n sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 botc 0 guard 0}
        inverter_p sky130_fd_pr__pfet_01v8 {w 1 l 0.15 topc 0 guard 0}
        switch_n sky130_fd_pr__nfet_01v8 {w 2 l 0.15 botc 0 guard 0}
        switch_p sky130_fd_pr__pfet_01v8 {w 2 l 0.15 topc 0 guard 0}
        step sky130_fd_pr__pfet_01v8 {w 4 l 0.15 nf 4 guard 0}
        coupling sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
        hold sky130_fd_pr__cap_mim_m3_1 {w 15 l 15}
        bias sky130_fd_pr__res_xhigh_po_0p35 {l 17.5 guard 0}
        top sky130_fd_pr__res_xhigh_po_0p35 {l 10 nx 3 guard 0}
        bottom sky130_fd_pr__res_xhigh_po_0p35 {l 10 nx 4 guard 0}
        step2 sky130_fd_pr__res_xhigh_po_0p35 {l 3.8 nx 2 guard 0}
        step1 sky130_fd_pr__res_xhigh_po_0p35 {l 1.9 nx 2 guard 0}
        step0 sky130_fd_pr__res_xhigh_po_0p35 {l 0.95 nx 2 guard 0}
    }]

    # rails
    rect metal3 0 0.5 140 2.5
    rect metal3 0 3 140 5

    # well, taps and lines shared by the eight taps
    rect nwell 46.4 9.6 93.6 13.3
    rect psubdiff 46.5 5.75 94.3 6.25
    foreach {layer y1 y2} {psubdiffcont 5.915 6.085  li 5.83 6.17  mcon 5.915 6.085} {rect $layer 46.6 $y1 94.2 $y2}
    rect metal1 46.5 5.8 94.3 6.2
    rect nsubdiff 46.6 12.6 93.4 13.05
    foreach {layer y1 y2} {nsubdiffcont 12.74 12.91  li 12.655 12.995  mcon 12.74 12.91} {rect $layer 46.7 $y1 93.3 $y2}
    rect metal1 44.8 12.6 95.2 13.05
    rect metal3 49.7 6.35 103.2 6.85
    rect metal3 39.5 11.45 115.2 11.95
    foreach x {45 95} {
        rect metal2 [expr {$x - 0.2}] 1.3 [expr {$x + 0.2}] 13.03
        stack $x 12.825 via1
        stack $x 1.5 via2
    }

    # one slice per tap, ptap7 on the left
    for {set j 0} {$j < 8} {incr j} {
        set k [expr {7 - $j}]
        set centre [expr {49 + 6 * $j}]
        set inverter [expr {$centre - 1.2}]
        set switch [expr {$centre + 1.2}]
        getcell $cell(inverter_n) 0 child 0 0 parent ${inverter}um 7.405um
        getcell $cell(switch_n) 0 child 0 0 parent ${switch}um 8.155um
        getcell $cell(inverter_p) 0 child 0 0 parent ${inverter}um 10.52um
        getcell $cell(switch_p) 0 child 0 0 parent ${switch}um 11.02um
        getcell $cell(varactor) 0 child 0 0 parent ${centre}um 17.5um

        # ptap up from the bottom edge, tapb across to the switch gates
        rect metal1 [expr {$inverter - 0.145}] 7.66 [expr {$inverter + 0.145}] 9.995
        rect metal1 [expr {$inverter - 0.16}] 8.57 [expr {$inverter + 0.16}] 8.83
        stack $inverter 8.7 via1
        rect metal2 [expr {$inverter - 0.2}] 0 [expr {$inverter + 0.2}] 8.9
        pin ptap$k metal2 [expr {$inverter - 0.2}] 0 [expr {$inverter + 0.2}] 1
        rect metal1 [expr {$switch - 0.145}] 9.16 [expr {$switch + 0.145}] 9.995
        rect metal1 [expr {$centre - 0.9}] 7 [expr {$centre - 0.37}] 7.5
        rect metal1 [expr {$centre - 0.9}] 10.2 [expr {$centre - 0.37}] 10.7
        rect metal1 [expr {$centre - 0.6}] 7 [expr {$centre - 0.37}] 10.7
        rect metal1 [expr {$centre - 0.6}] 9.45 [expr {$switch - 0.1}] 9.7

        # inverter sources to the taps, switch sources to low and high
        rect metal1 [expr {$inverter - 0.335}] 6 [expr {$inverter - 0.105}] 7
        rect metal1 [expr {$inverter - 0.335}] 11.2 [expr {$inverter - 0.105}] 12.8
        rect metal1 [expr {$switch - 0.335}] 6.44 [expr {$switch - 0.105}] 7
        foreach y {6.6 11.7} {via [expr {$switch - 0.22}] $y {metal2 via2}}

        # switch drains up to both varactor plates, hopping the vdd tap
        rect metal1 [expr {$switch + 0.3}] 8.2 [expr {$centre + 2.03}] 8.6
        rect metal1 [expr {$switch + 0.3}] 11 [expr {$centre + 2.03}] 11.4
        rect metal1 [expr {$centre + 1.8}] 8.2 [expr {$centre + 2.03}] 12.36
        via [expr {$centre + 1.915}] 12.2
        rect metal2 [expr {$centre + 1.45}] 12 [expr {$centre + 2.12}] 15.45
        stack [expr {$centre + 1.65}] 15.25 via1
        # join the plates by a thin strip only, since metal1 wider than 3 um needs 0.28 um to the gate pads
        rect metal1 [expr {$centre - 1.935}] 14.985 [expr {$centre + 1.935}] 15.5
        # draw one well over the pair reaching 0.15 um past the gate pads, which the generator's wells miss
        rect nwell [expr {$centre - 2.145}] 14.615 [expr {$centre + 2.145}] 20.52

        # varactor gates, propp below and propn above
        via [expr {$centre - 1.39}] 20.2
        rect metal1 [expr {$centre + 1.26}] 20.085 [expr {$centre + 1.52}] 21.26
        stack [expr {$centre + 1.39}] 21.1 via1

        # vss tap to the rail
        rect metal2 [expr {$centre + 2.8}] 4.45 [expr {$centre + 3.2}] 6.2
        stack [expr {$centre + 3}] 6 via1
        stack [expr {$centre + 3}] 4.7 via2
    }
    rect metal2 47.41 20 89.81 20.4
    rect metal2 50.19 20.85 92.59 21.35

    # coupling capacitors, bias resistors and coil buses, mirrored about the centre
    foreach side {-1 1} orient {0 h} start {47.41 92.59} {
        getcell $cell(coupling) $orient child 0 0 parent [expr {70 + $side * 10}]um 39um
        getcell $cell(bias) 0 child 0 0 parent [expr {70 + $side * 2}]um 33.43um
        rect metal2 $start [expr {$side < 0 ? 20 : 20.85}] [expr {$start - $side * 0.4}] 22.4
        rect metal2 $start 22 [expr {70 + $side * 1.8}] 22.4
        rect metal2 [expr {70 + $side * 5.05}] 22 [expr {70 + $side * 5.45}] 34.5
        stack [expr {70 + $side * 5.25}] 34.3 via2
        rect metal2 [expr {70 + $side * 1.8}] 22 [expr {70 + $side * 2.2}] 23.2
        via [expr {70 + $side * 2}] 23
        via [expr {70 + $side * 2}] 43.5 {metal2 via2}
        rect metal4 [expr {70 + $side * 5.925}] 43.7 [expr {70 + $side * 15.535}] 47
    }
    rect metal3 67.75 43.25 72.25 43.75
    rect metal3 69.75 43.25 70.25 47

    # holding capacitors on the ladder taps, bottom plates on the vss rail
    foreach side {-1 1} orient {0 h} {
        getcell $cell(hold) $orient child 0 0 parent [expr {70 + $side * 58}]um 36.5um
        rect metal3 [expr {70 + $side * 64.43}] 5 [expr {70 + $side * 66.43}] 28.8
        rect metal4 [expr {70 + $side * 59.7}] 26.9 [expr {70 + $side * 60.3}] 29.4
        stack [expr {70 + $side * 60}] 27.15 via3
    }
    rect metal3 9.7 26.9 40 27.4
    rect metal3 39.5 11.45 40 27.4
    rect metal3 102.8 26.9 130.3 27.4

    # ladder top, vdd to high
    getcell $cell(top) 0 child 0 0 parent 38um 14.3um
    rect metal1 37.045 19.245 38.125 21.355
    rect metal1 37.875 7.25 38.955 9.355
    rect metal2 36.97 1.3 37.37 8
    via 37.17 7.8
    stack 37.17 1.5 via2
    via 38.83 20.6 {metal2 via2}
    rect metal3 38.6 20.35 39.75 20.85

    # ladder bottom, low to vss
    getcell $cell(bottom) 0 child 0 0 parent 98.5um 14.3um
    rect metal1 97.13 19.245 98.21 21.355
    rect metal1 97.96 7.25 99.04 9.355
    rect metal1 98.79 19.245 99.87 21.355
    foreach x {97.255 99.745} {via $x 7.6}
    rect metal2 97.055 3.8 97.455 7.8
    stack 97.255 4.2 via2
    stack 99.745 7.6 {metal2 via2}
    rect metal3 99.495 6.35 99.995 7.85

    # step switches across the ladder, pstep2 on the left
    rect nwell 101 7.6 117 14.2
    rect nsubdiff 101.5 13.4 116.5 13.85
    foreach {layer y1 y2} {nsubdiffcont 13.54 13.71  li 13.455 13.795  mcon 13.54 13.71} {rect $layer 101.6 $y1 116.4 $y2}
    rect metal1 101.5 13.4 117.7 13.85
    rect metal2 117.3 1.3 117.7 13.8
    stack 117.5 13.625 via1
    stack 117.5 1.5 via2
    foreach k {2 1 0} stage {105 109 113} resistor {step2 step1 step0} level {18.58 17.63 17.155} {
        getcell $cell(step) 0 child 0 0 parent ${stage}um 10.5um
        getcell $cell($resistor) 0 child 0 0 parent ${stage}um ${level}um
        rect poly [expr {$stage - 0.885}] 8.015 [expr {$stage + 0.885}] 8.425
        rect metal1 [expr {$stage - 0.865}] 8.065 [expr {$stage + 0.865}] 8.295
        rect metal1 [expr {$stage - 0.865}] 12.705 [expr {$stage + 0.865}] 12.935
        rect metal1 [expr {$stage - 0.16}] 8.05 [expr {$stage + 0.16}] 8.31
        stack $stage 8.18 via1
        rect metal2 [expr {$stage - 0.2}] 0 [expr {$stage + 0.2}] 8.38
        pin pstep$k metal2 [expr {$stage - 0.2}] 0 [expr {$stage + 0.2}] 1
        foreach i {0 1 2 3 4} {via [expr {$stage - 0.96 + 0.48 * $i}] [expr {$i % 2 ? 9.8 : 11.2}]}
        rect metal2 [expr {$stage - 2.2}] 11 [expr {$stage + 1.09}] 11.4
        rect metal2 [expr {$stage - 0.61}] 9.6 [expr {$stage + 2.2}] 10
        set end [expr {2 * $level - 14.6}]
        rect metal1 [expr {$stage - 0.54}] [expr {$end - 2.13}] [expr {$stage + 0.54}] [expr {$end - 0.025}]
        rect metal1 [expr {$stage - 2.16}] 14.88 [expr {$stage - 0.29}] 15.22
        rect metal1 [expr {$stage + 0.29}] 14.88 [expr {$stage + 2.16}] 15.22
    }
    foreach x {103 107 111 115} bottom {6.4 9.6 9.6 9.6} {
        rect metal2 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$x == 103 ? 27.4 : 15.25}]
        stack $x 15.05 via1
    }
    foreach {x y} {103 6.6  115 11.7  103 27.15} {stack $x $y via2}

    # ports
    pin coilp metal4 54.465 44.5 64.075 47
    pin coiln metal4 75.925 44.5 85.535 47
    pin vbias metal3 69.75 46 70.25 47
    pin vss metal3 0 3 140 5
    pin vdd metal3 0 0.5 140 2.5

    popstack
    units {*}$saved_units
}

# cross-coupled pair, abba, rings shared
set px 121.695
set py 143.3
set pitch 4.02
set pr [expr {$px + 3 * $pitch + 4.55}]
foreach k {0 1 2 3} side {a b b a} {
    set x [expr {$px + $k * $pitch}]
    set params {w 5 l 0.15 nf 6}
    if {$k == 0} {lappend params viagl 100}
    if {$k == 3} {lappend params viagr 100}
    device sky130_fd_pr__nfet_01v8 $params $x $py
    # strips, drains even and sources odd
    for {set j 0} {$j < 7} {incr j} {
        set sx [expr {$x + 0.705 + 0.48 * $j}]
        set y [expr {$j % 2 ? 1.1 : ($side eq "a" ? 4.2 : 2.65)}]
        rect via1 $sx [expr {$py + $y}] [expr {$sx + 0.26}] [expr {$py + $y + 1.3}]
    }
    # gate buses, a to the inner line, b under it to the outer one
    rect metal1 [expr {$x + 1.41}] [expr {$py + 6.21}] [expr {$x + 3.62}] [expr {$py + 6.44}]
    rect metal1 [expr {$x + 0.93}] [expr {$py + 0.66}] [expr {$x + 3.14}] [expr {$py + 0.89}]
    set reach [expr {$side eq "a" ? 0 : 0.9}]
    rect metal1 [expr {$x + 2.37}] [expr {$py + 6.21}] [expr {$x + 2.66}] [expr {$py + 7.9 + $reach}]
    rect via1 [expr {$x + 2.37}] [expr {$py + 7.44 + $reach}] [expr {$x + 2.66}] [expr {$py + 7.76 + $reach}]
    rect metal1 [expr {$x + 1.89}] [expr {$py - 0.9 - $reach}] [expr {$x + 2.18}] [expr {$py + 0.89}]
    rect via1 [expr {$x + 1.89}] [expr {$py - 0.76 - $reach}] [expr {$x + 2.18}] [expr {$py - 0.44 - $reach}]
}
# straps for the sources, the drains of m2 and the drains of m1
rect metal2 [expr {$px + 0.6}] [expr {$py + 1.1}] [expr {$pr - 0.6}] [expr {$py + 2.4}]
rect metal2 [expr {$px + 0.6}] [expr {$py + 2.65}] [expr {$pr + 1.6}] [expr {$py + 3.95}]
rect metal2 [expr {$px - 1.6}] [expr {$py + 4.2}] [expr {$pr - 0.6}] [expr {$py + 5.5}]
# gate lines
rect metal2 [expr {$px + 2}] [expr {$py + 7.3}] [expr {$pr + 1.6}] [expr {$py + 7.9}]
rect metal2 [expr {$px - 1.6}] [expr {$py + 8.2}] [expr {$pr - 2}] [expr {$py + 8.8}]
rect metal2 [expr {$px + 1.5}] [expr {$py - 0.9}] [expr {$pr + 1.6}] [expr {$py - 0.3}]
rect metal2 [expr {$px - 1.6}] [expr {$py - 1.8}] [expr {$pr - 2}] [expr {$py - 1.2}]
# cross connection, coilp left and coiln right, up to the tank bars
both metal3 [expr {$px - 1.6}] [expr {$py - 1.8}] [expr {$px - 0.6}] 156.3
both via3 [expr {$px - 1.6}] 153.1 [expr {$px - 0.6}] 156.3
foreach y1 {8.2 4.2 -1.8} y2 {8.8 5.5 -1.2} {
    rect via2 [expr {$px - 1.6}] [expr {$py + $y1}] [expr {$px - 0.6}] [expr {$py + $y2}]
}
foreach y1 {7.3 2.65 -0.9} y2 {7.9 3.95 -0.3} {
    rect via2 [expr {$pr + 0.6}] [expr {$py + $y1}] [expr {$pr + 1.6}] [expr {$py + $y2}]
}

# tail halves around the mirror
set tx 110.21
set ty [expr {$py - 14.29}]
set mx [expr {$tx + 18.56}]
set tr [expr {$tx + 39.58}]
device sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 21 topc 0 botc 1 viagl 90 viagt 90} $tx $ty
device sky130_fd_pr__nfet_01v8 {w 2 l 0.5 nf 1 topc 0 botc 1} $mx $ty
device sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 21 topc 0 botc 1 viagr 90 viagt 90} [expr {$tr - 18.26}] $ty
foreach x [list $tx [expr {$tr - 18.26}]] {
    for {set j 0} {$j < 22} {incr j} {
        set sx [expr {$x + 0.705 + 0.79 * $j}]
        set y [expr {$j % 2 ? 1.5 : 6.5}]
        rect via1 $sx [expr {$ty + $y}] [expr {$sx + 0.26}] [expr {$ty + $y + 4}]
    }
}
rect via1 [expr {$mx + 1.495}] [expr {$ty + 1.5}] [expr {$mx + 1.755}] [expr {$ty + 2.8}]
rect metal1 [expr {$mx + 0.72}] [expr {$ty + 0.66}] [expr {$mx + 1.2}] [expr {$ty + 1.1}]
rect metal2 [expr {$tx + 0.1}] [expr {$ty + 1.5}] [expr {$tr - 0.1}] [expr {$ty + 5.5}]
rect metal2 [expr {$tx + 0.6}] [expr {$ty + 6.5}] [expr {$tr - 0.6}] [expr {$ty + 10.5}]
rect via1 [expr {$tx + 0.135}] [expr {$ty + 1.5}] [expr {$tx + 0.395}] [expr {$ty + 5.5}]
rect via1 [expr {$tr - 0.395}] [expr {$ty + 1.5}] [expr {$tr - 0.135}] [expr {$ty + 5.5}]
rect metal1 [expr {$tx + 1}] [expr {$ty + 0.66}] [expr {$tr - 1}] [expr {$ty + 0.89}]
# pair sources to tail drains, pair ring to tail ring
foreach x {124 127.5 131.5 135} {
    rect metal3 $x [expr {$ty + 6.5}] [expr {$x + 1}] [expr {$py + 2.4}]
    rect via2 $x [expr {$ty + 6.5}] [expr {$x + 1}] [expr {$ty + 10.5}]
    rect via2 $x [expr {$py + 1.1}] [expr {$x + 1}] [expr {$py + 2.4}]
}
both metal1 [expr {$px + 0.15}] [expr {$ty + 11.45}] [expr {$px + 0.38}] [expr {$py + 0.5}]
# tail source down the axis to the vss rail
rect metal3 128.5 66.5 131.5 [expr {$ty + 5.5}]
rect via2 128.5 [expr {$ty + 1.5}] 131.5 [expr {$ty + 5.5}]
# tail current in from the left
rect metal1 111.46 [expr {$ty - 1.9}] 111.86 [expr {$ty + 0.89}]
rect via1 111.46 [expr {$ty - 1.76}] 111.86 [expr {$ty - 1.44}]
rect metal2 104.7 [expr {$ty - 1.9}] 111.86 [expr {$ty - 1.3}]
rect metal2 104.7 58.6 105.7 [expr {$ty - 1.3}]

# tuning varactors, c8 left and c9 right in one well on vtune
# merge the finger wells, which all sit on vtune, since the generator otherwise gives each finger a well of its own
set vw 17.85
set vh 54.63
set vx 111.25
set vy [expr {$ty - 3 - $vh - 0.2}]
set wx [expr {$vx + $vw + 1.8}]
foreach x [list $vx $wx] {
    device sky130_fd_pr__cap_var_lvt {w 5 l 0.18 nf 20 m 9 guard 0 dev_sub_dist 0 dev_sub_space 0} $x $vy
}
rect nwell [expr {$vx - 0.2}] [expr {$vy - 0.2}] [expr {$wx + $vw + 0.2}] [expr {$vy + $vh + 0.2}]
# gate buses out to the side spines, plates in to the middle one
for {set r 0} {$r <= 9} {incr r} {
    set y1 [expr {$vy + 6.09 * $r - 0.475}]
    set y2 [expr {$y1 + 0.77}]
    if {$r == 0} {set y1 [expr {$vy - 0.105}]}
    if {$r == 9} {set y2 [expr {$y1 + 0.4}]}
    both metal1 [expr {$vx - 1.4}] $y1 [expr {$vx + $vw - 0.61}] $y2
}
for {set r 0} {$r < 9} {incr r} {
    set y1 [expr {$vy + 6.09 * $r + 0.515}]
    rect metal1 [expr {$vx + $vw - 0.21}] $y1 [expr {$wx + 0.21}] [expr {$y1 + 4.88}]
}
both metal1 [expr {$vx - 1.4}] [expr {$vy - 0.105}] [expr {$vx - 0.4}] [expr {$vy + 6.09 * 8 + 6.015}]
rect metal1 [expr {$vx + $vw + 0.4}] 63.5 [expr {$vx + $vw + 1.4}] [expr {$vy + 6.09 * 8 + 5.395}]

# tank capacitors beside the lines, c6 and c18 left, c7 and c19 right
# contact their top plates over a third of the width, because the extraction counts metal4 over
# metal3 inside a capacitor at 84 aF/um2 where the top plate shields it in silicon
foreach x {20.72 44.78} {
    mirrored sky130_fd_pr__cap_mim_m3_1 {w 21 l 21 nx 1 ny 2 ccov 30} $x 107.5 22.86
    both metal4 [expr {$x + 7.7}] 151.5 [expr {$x + 13.7}] 153.3
}
mirrored sky130_fd_pr__cap_mim_m3_1 {w 28.5 l 28.5 ccov 30} 69.14 123.8 30.36
both metal4 79.5 152 87.7 153.3
both metal3 43.5 107.5 44.9 152.7
both metal4 22.1 153.1 121.095 156.3
both via4 101 153.1 104.2 156.3
# vss of c18 and c19
both via2 98 124.2 99.3 125.5
both metal2 98 66.5 99.3 125.5
both via2 98 66.5 99.3 69.5

# output taps
mirrored sky130_fd_pr__res_generic_m4 {w 4 l 4} 94 156.6 4
both metal4 94 156.3 98 156.7
both metal4 94 160.9 98 161.5

# varactor gates to the coupling capacitors and their bias resistors
both metal3 60 104 63 108.6
both metal3 60 104 110.85 105.5
both via2 109.85 104 110.85 105.3
both via1 109.85 104 110.85 105.3
mirrored sky130_fd_pr__res_xhigh_po_0p35 {l 17.5} 106.6 100 2.01
both metal1 107.4 121.6 110.85 122.4
resistor_end 107.35 100.86 both
both metal2 107.35 61.5 107.86 102.6
both via1 107.35 61.5 107.86 62.3

# bias divider and its capacitors, with the tail current's
device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} 22 80
device sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} 46 80 1
device sky130_fd_pr__cap_mim_m3_1 {w 10 l 10} 86 72
device sky130_fd_pr__res_xhigh_po_0p35 {l 20} 72 84
device sky130_fd_pr__res_xhigh_po_0p35 {l 10} 75.5 94
device sky130_fd_pr__res_xhigh_po_0p35 {l 30} 79 72
foreach {x y} {72.75 84.86  76.25 94.86  79.75 104.86  79.75 72.86} {resistor_end $x $y}
# vbias to c5 and down
rect metal1 69.9 107.5 76.7 108.3
rect metal1 69.9 96 70.4 108.3
rect metal4 67.4 96 70.9 97.3
foreach layer {via1 via2 via3} {rect $layer 69.6 96 70.9 97.3}
rect metal2 69.6 61.5 70.9 97.3
rect via1 69.6 61.5 70.9 62.3
# vbank to c20 and down
rect metal2 76.25 105.3 80.26 106.6
rect metal2 76.25 60.3 76.76 106.6
rect via1 76.25 60.3 76.76 61.1
rect metal4 30 75 35 80.5
foreach layer {via1 via2 via3} {rect $layer 30 75 35 76.3}
rect metal1 30 60.3 35 76.3
# ibias to c1
rect metal4 88 81 95 85.1
rect via3 88 83.7 95 85.1
rect metal3 88 83.7 105.7 85.1
rect via2 104.7 83.7 105.7 85.1
# vdd and vss
rect metal2 72.75 63 73.26 86.6
rect via2 72.75 63 73.26 65.5
rect metal2 79.75 66.5 80.26 74.6
rect via2 79.75 66.5 80.26 69.5
rect metal3 22 66.5 28 80.2
rect metal3 50 66.5 56 80.2
rect metal3 86 69 97.86 72.2

# bank and proportional parts below the core
draw_bank
draw_proportional
box 0 0 0 0
getcell bank child 0 0 parent 0um 0um
getcell proportional child 0 0 parent 120um 0um

# coil lines down to two buses, coiln low and coilp high
rect metal5 101 54.4 104.2 161.5
rect metal5 155.8 59.2 159 161.5
rect metal5 105.8 49.4 199.125 52.6
rect metal5 31.26 54.4 177.665 57.6
# risers on metal4 from the parts' pins, and coiln across the coilp bus
foreach {x y1 y2} {31.26 34.3 54.4  174.465 44.5 54.4  105.8 34.3 49.4  195.925 44.5 49.4  155.8 52.6 59.2} {
    rect metal4 [expr {$x + 0.3}] $y1 [expr {$x + 2.9}] $y2
}
foreach {x y} {31.26 54.4  174.465 54.4  105.8 49.4  195.925 49.4  155.8 49.4  155.8 59.2} {
    rect via4 $x $y [expr {$x + 3.2}] [expr {$y + 3.2}]
}

# bias lines to the parts
rect metal1 69 61.5 190.5 62.3
rect metal1 30 60.3 77 61.1
rect metal3 54.75 36 55.25 61.1
rect metal3 189.75 46 190.25 62.3
foreach layer {metal3 via2 via1} {
    rect $layer 54.5 60.3 55.5 61.1
    rect $layer 189.5 61.5 190.5 62.3
}

# the parts' rails joined in the gap, and the core's vss rail above them
rect metal3 110 0.5 120 2.5
rect metal3 110 3 120 5
rect metal3 20 66.5 164 69.5
rect metal3 114.5 3 117.5 69.5
rect metal3 72 63 113.5 65.5
rect metal2 112.5 0.5 113.5 65.5
rect via2 112.5 0.5 113.5 2.5
rect via2 112.5 63 113.5 65.5

# tail current and tuning voltage down the gap
rect metal2 104.7 58.6 111.5 59.6
rect metal2 110.5 0 111.5 59.6
rect metal2 118.5 58.6 130.5 59.6
rect metal2 118.5 0 119.5 59.6
rect via1 [expr {$vx + $vw + 0.4}] 63.5 [expr {$vx + $vw + 1.4}] 64.3
rect metal2 [expr {$vx + $vw + 0.4}] 58.6 [expr {$vx + $vw + 1.4}] 64.3

# ports
pin coilp metal5 101 160.5 104.2 161.5
pin coiln metal5 155.8 160.5 159 161.5
pin outp metal4 94 161 98 161.5
pin outn metal4 162 161 166 161.5
pin ibias metal2 110.5 0 111.5 1
pin vtune metal2 118.5 0 119.5 1
pin vdd metal3 110 0.5 120 2.5
pin vss metal3 110 3 120 5
foreach {name x} {band3 46.195 band2 50.035 band1 51.955 band0 52.915} {
    pin $name metal2 $x 0 [expr {$x + 0.34}] 1
}
foreach {name x} {ptap7 167.6 ptap6 173.6 ptap5 179.6 ptap4 185.6 ptap3 191.6 ptap2 197.6 ptap1 203.6 ptap0 209.6 pstep2 224.8 pstep1 228.8 pstep0 232.8} {
    pin $name metal2 $x 0 [expr {$x + 0.4}] 1
}

select top cell
gds write build/layout/vco_core.gds
quit -noprompt
