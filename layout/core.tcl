# dawnotch core layout

# Set the sizes, widths and lengths as in spice/core.sp and spice/bank.sp
set switch_width 200.0
set switch_fingers 20
set switch_length 0.13
set nmos_width 40.0
set nmos_fingers 4
set pmos_width 72.0
set pmos_fingers 8
set inverter_length 0.13
set mim_side 75.0
set mim_per_node 0
set pcap_width 1024.8
set pcap_length 1.0
set pcap_fingers 24
set pcap_per_node 12
set decap_per_half 4
set resistor_width 0.5
set resistor_length 3.7

# Size each bank's snubber at a row end so that, with the supply straps, the decoupling's own
# wiring and its poly gates, both row ends together give half of sqrt(0.5 nH / 200 pF). The report
# gives the length that meets it. The 20 um width holds the rsil's contact ends to 0.45 ohm.
set snubber_width 20.0
set snubber_length 2.25

# Fingers are drawn fewer and wider than the schematic's ng. Magic extracts every finger
# as a device and LVS compares total width, so this keeps the simulated netlist small.

set output build/layout/core.gds
puts "core: drawing the two banks and the final stage"

# Give sheet and cut resistances (ohm, typical)
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set cut {via1 {9.0 0.005 0.19 0.29} via2 {9.0 0.005 0.19 0.29} via3 {9.0 0.005 0.19 0.29}
    via4 {9.0 0.005 0.19 0.29} via5 {2.2 0.1 0.42 0.42} via6 {1.1 0.5 0.9 1.06}}

# Define the drawing helpers
set frame {0 0 1 1}

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign $::frame ox oy sx sy
    set xa [expr {$ox + $sx * $x1}]
    set xb [expr {$ox + $sx * $x2}]
    set ya [expr {$oy + $sy * $y1}]
    set yb [expr {$oy + $sy * $y2}]
    box values [grid [expr {min($xa, $xb)}]]um [grid [expr {min($ya, $yb)}]]um \
        [grid [expr {max($xa, $xb)}]]um [grid [expr {max($ya, $yb)}]]um
    paint $layer
}

proc stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        rect $layer $x1 $y1 $x2 $y2
    }
}

proc place {cell x y} {
    lassign $::frame ox oy sx sy
    set gx [grid [expr {$ox + $sx * $x}]]
    set gy [grid [expr {$oy + $sy * $y}]]
    box values ${gx}um ${gy}um ${gx}um ${gy}um
    getcell $cell child 0 0 parent ${gx}um ${gy}um
}

proc pin {text layer x y} {
    lassign $::frame ox oy sx sy
    set gx [grid [expr {$ox + $sx * $x}]]
    set gy [grid [expr {$oy + $sy * $y}]]
    box values ${gx}um ${gy}um ${gx}um ${gy}um
    label $text c $layer
}

# Count the cuts that Magic puts in a via area, for its resistance
proc cuts {via width height} {
    lassign $::cut($via) ohm border size space
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * max(1, int(($side - 2 * $border + $space) / ($size + $space)))}]
    }
    return $count
}

proc via_ohm {via width height} {
    return [expr {[lindex $::cut($via) 0] / [cuts $via $width $height]}]
}

proc wire_ohm {layers length width} {
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / $::sheet($layer)}]
    }
    return [expr {$length / $width / $conductance}]
}

proc snap {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

# Check the finger counts
foreach count {switch_fingers nmos_fingers pmos_fingers} {
    if {[set $count] % 2} {
        puts stderr "core: $count must be even, so that the RF node takes the inner strips"
        exit 1
    }
}

# Derive finger widths and pitches
set switch_finger [snap [expr {$switch_width / $switch_fingers}]]
set nmos_finger [snap [expr {$nmos_width / $nmos_fingers}]]
set pmos_finger [snap [expr {$pmos_width / $pmos_fingers}]]
set pcap_finger [snap [expr {$pcap_width / $pcap_fingers}]]
set switch_pitch [expr {$switch_length + 0.38}]
set inverter_pitch [expr {$inverter_length + 0.38}]
set pcap_pitch [expr {$pcap_length + 0.38}]

# Generate the devices
drc off
set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $switch_finger l $switch_length \
    nf $switch_fingers guard 1 conn_gates 1]
set nmos_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $nmos_finger l $inverter_length \
    nf $nmos_fingers guard 1 conn_gates 1]
set pmos_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pmos_finger l $inverter_length \
    nf $pmos_fingers guard 1 conn_gates 1]
set pcap_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos w $pcap_finger l $pcap_length \
    nf $pcap_fingers guard 1 conn_gates 1 viagate 0]
set mim_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side]
set resistor_cell [magic::gencell_makecell sg13g2::rhigh w $resistor_width l $resistor_length \
    bar 0 guard 0]
set snubber_cell [magic::gencell_makecell sg13g2::rsil w $snubber_width l $snubber_length \
    bar 0 guard 0]
cellname create core
load core

# Describe each device as its generator draws it
# Strips lie at the pitch, guard ring metal 0.59 um beyond the outer strips and 0.67 um
# beyond the channel ends, implant 0.1 um further out.
proc outline {fingers pitch finger} {
    set strips [expr {$fingers / 2.0 * $pitch}]
    return [dict create strips $strips ringx [expr {$strips + 0.59}] \
        ringy [expr {$finger / 2.0 + 0.67}] strip [expr {$finger / 2.0 - 0.135}] \
        gate [expr {$finger / 2.0 + 0.22}]]
}
set sw [outline $switch_fingers $switch_pitch $switch_finger]
set nm [outline $nmos_fingers $inverter_pitch $nmos_finger]
set pm [outline $pmos_fingers $inverter_pitch $pmos_finger]
set pc [outline $pcap_fingers $pcap_pitch $pcap_finger]

# Place the final stage of one quadrant
# Quadrant (sx, sy) holds node 0 top left, 1 top right, 2 bottom left and 3 bottom right.
# Its switch lies at (xs, ys) from the RF node, its inverter outboard.
set xs [expr {max([dict get $sw strips] + 1.9, [dict get $sw ringx] + 1.25)}]
set ys [expr {[dict get $sw ringy] + 0.1 + 1.73}]
set strip_end [expr {[dict get $sw strips] + 0.1}]
set rf_top [expr {$ys - 0.3}]
set resistor_y [expr {$ys + [dict get $sw ringy] + 0.7 + $resistor_length / 2.0 + 0.61}]
set resistor_pad [expr {$resistor_length / 2.0 + 0.24}]
set pad_top [expr {max($resistor_y + $resistor_length / 2.0 + 1.1, $ys + 18.0)}]
set spine [expr {$xs + [dict get $sw ringx] + 0.6}]
set xn [expr {$spine + 1.0 + 0.8 + [dict get $nm ringx] + 0.1}]
set link [expr {$xn + [dict get $nm ringx] + 0.6}]
set xp [expr {$link + 0.6 + 0.6 + [dict get $pm ringx] + 0.38}]
set gate_inner [expr {$xp + [dict get $pm ringx] + 0.38 + 1.0}]
set gate_outer [expr {$gate_inner + 2.0}]
set channel [expr {$gate_outer + 2.0}]
set tm1_edge 0.82
set tm1_end [expr {$channel - 1.0}]
set pad_edge 0.3

proc quadrant {ox oy sx sy node} {
    global sw nm pm xs ys strip_end rf_top resistor_y resistor_pad pad_top spine xn link xp
    global switch_cell nmos_cell pmos_cell resistor_cell switch_fingers nmos_fingers pmos_fingers
    global switch_pitch inverter_pitch gate_inner gate_outer tm1_edge tm1_end pad_edge
    set ::frame [list $ox $oy $sx $sy]

    # Place the switch and strap its strips: inner strips to the RF node, outer ones up
    place $switch_cell $xs $ys
    for {set k 0} {$k <= $switch_fingers} {incr k} {
        set x [expr {$xs + ($k - $switch_fingers / 2.0) * $switch_pitch}]
        if {$k % 2} {
            rect via2 [expr {$x - 0.1}] [expr {$ys - [dict get $sw strip]}] [expr {$x + 0.1}] $rf_top
        } else {
            rect via2 [expr {$x - 0.1}] [expr {$ys + 0.3}] [expr {$x + 0.1}] [expr {$ys + [dict get $sw strip]}]
        }
    }

    # Stack the storage landing from metal 3 to TopMetal1 over the switch and its resistor
    set x2 [expr {$xs + $strip_end}]
    stack {m3 m4 m5} $pad_edge [expr {$ys + 0.3}] $x2 $pad_top
    stack {via3 via4} $pad_edge [expr {$ys + 0.3}] $x2 $pad_top
    rect via5 [expr {$tm1_edge + 0.35}] [expr {$ys + 0.3}] $x2 $pad_top
    lassign [storage_band $node] low high
    set top [expr {max($pad_top + 0.45, $high)}]
    set bottom [expr {min($low, $ys + 0.3 - 0.45)}]
    rect m6 $tm1_edge $bottom $tm1_end $top
    rect via6 $tm1_edge $low $tm1_end $high

    # Place the resistor: VSS end to the guard ring, storage end up to the landing
    place $resistor_cell $xs $resistor_y
    set ring_top [expr {$ys + [dict get $sw ringy]}]
    rect m1 [expr {$xs - 0.23}] [expr {$ring_top - 0.16}] [expr {$xs + 0.23}] [expr {$resistor_y - $resistor_pad}]
    foreach end {-1 1} {
        set y [expr {$resistor_y + $end * $resistor_pad}]
        rect m2 [expr {$xs - 0.25}] [expr {$y - 0.2}] [expr {$xs + 0.25}] [expr {$y + 0.2}]
    }
    rect via2 [expr {$xs - 0.1}] [expr {$resistor_y + $resistor_pad - 0.1}] \
        [expr {$xs + 0.1}] [expr {$resistor_y + $resistor_pad + 0.1}]

    # Join the switch gate bars on a spine outboard of the switch
    set gate [dict get $sw gate]
    foreach end {-1 1} {
        set y [expr {$ys + $end * $gate}]
        rect m2 [expr {$x2 - 0.3}] [expr {$y - 0.1}] [expr {$spine + 1.0}] [expr {$y + 0.1}]
    }
    rect m2 $spine [expr {$ys - $gate - 0.1}] [expr {$spine + 1.0}] [expr {$ys + $gate + 0.1}]

    # Tie the switch guard ring to the inverter's
    rect m1 [expr {$xs + [dict get $sw ringx] - 0.16}] [expr {$ys - 1.0}] \
        [expr {$xn - [dict get $nm ringx] + 0.16}] [expr {$ys + 1.0}]

    # Place the final inverter
    place $nmos_cell $xn $ys
    place $pmos_cell $xp $ys
    set half [expr {min([dict get $nm strip], [dict get $pm strip])}]
    rect m3 $spine [expr {$ys + 0.3}] [expr {$xp + [dict get $pm strips] + 0.1}] [expr {$ys + $half}]
    rect via2 $spine [expr {$ys + 0.3}] [expr {$spine + 1.0}] [expr {$ys + $half}]
    foreach {center outline fingers} [list $xn $nm $nmos_fingers $xp $pm $pmos_fingers] {
        set strip [dict get $outline strip]
        set ring [dict get $outline ringy]
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$center + ($k - $fingers / 2.0) * $inverter_pitch}]
            if {$k % 2} {
                rect via2 [expr {$x - 0.1}] [expr {$ys + 0.3}] [expr {$x + 0.1}] [expr {$ys + $half}]
            } else {
                rect via2 [expr {$x - 0.1}] [expr {$ys - $strip}] [expr {$x + 0.1}] [expr {$ys - 0.3}]
            }
        }

        # Strap the supply strips and the guard ring to the supply column above them
        set x1 [expr {$center - [dict get $outline strips] - 0.1}]
        set x2 [expr {$center + [dict get $outline strips] + 0.1}]
        rect m3 $x1 [expr {$ys - $ring - 0.9}] $x2 [expr {$ys - 0.3}]
        rect m1 [expr {$center - 0.5}] [expr {$ys - $ring - 0.9}] [expr {$center + 0.5}] [expr {$ys - $ring + 0.16}]
        stack {via1 via2} [expr {$center - 0.4}] [expr {$ys - $ring - 0.85}] [expr {$center + 0.4}] [expr {$ys - $ring - 0.2}]
        rect via3 $x1 [expr {$ys - $ring - 0.9}] $x2 [expr {$ys - 0.3}]

        # Bring the gate bars to the link between the two devices
        set gate [dict get $outline gate]
        set edge [expr {$center + ($center < $link ? 1 : -1) * ([dict get $outline strips] - 0.2)}]
        foreach end {-1 1} {
            set y [expr {$ys + $end * $gate}]
            rect m2 $edge [expr {$y - 0.1}] $link [expr {$y + 0.1}]
        }
    }
    set gate [expr {max([dict get $nm gate], [dict get $pm gate])}]
    set hop [expr {$ys + max([dict get $nm ringy], [dict get $pm ringy]) + 1.2}]
    rect m2 [expr {$link - 0.6}] [expr {$ys - $gate - 0.1}] $link [expr {$hop + 0.3}]

    # Hop over the other gate line in metal 3
    set line [expr {$sy > 0 ? $gate_outer : $gate_inner}]
    rect m3 [expr {$link - 0.6}] [expr {$hop - 0.3}] [expr {$line + 1.0}] [expr {$hop + 0.3}]
    rect via2 [expr {$link - 0.6}] [expr {$hop - 0.3}] $link [expr {$hop + 0.3}]
    rect via2 $line [expr {$hop - 0.3}] [expr {$line + 1.0}] [expr {$hop + 0.3}]
}

# Lay out the storage bands, TopMetal2 over the MIM row and metal 3 under it
# Bands from the top hold nodes 1, 0, 2 and 3, so each switch reaches its own straight up.
set band_space 5.0
set band_half [expr {min($mim_side / 2.0 - 2.0, $pcap_finger / 2.0 - 2.0)}]
set band_width [expr {(2 * $band_half - 3 * $band_space) / 4.0}]
set band [dict create]
foreach node {1 0 2 3} slot {0 1 2 3} {
    set high [expr {$band_half - $slot * ($band_width + $band_space)}]
    dict set band $node [list [expr {$high - $band_width}] $high]
}

# Give a node's band as its quadrant sees it, mirrored for the lower switches
proc storage_band {node} {
    lassign [dict get $::band $node] low high
    return [list [expr {abs($node > 1 ? $high : $low)}] [expr {abs($node > 1 ? $low : $high)}]]
}

# Size the rows: MIM units with gaps for the band stacks, pMOS units under them
set gap 8.0
set mim_pitch [expr {$mim_side + 1.2 + $gap}]
set mim_half [expr {2 * $mim_per_node}]
set pcap_half [expr {2 * $pcap_per_node}]
set pcap_unit [expr {2 * ([dict get $pc strips] + 0.97)}]
set row_end [expr {$channel + $gap + $mim_half * $mim_pitch}]
set units [expr {$pcap_half + $decap_per_half}]
set least [expr {$channel + $units * ($pcap_unit + 1.0) + 1.0}]
if {$least > $row_end} {
    set row_end $least
}
set pcap_space [expr {($row_end - $channel - $units * $pcap_unit) / ($units + 1)}]
set cap_end [expr {$channel + $pcap_half * ($pcap_unit + $pcap_space) + $pcap_space / 2.0}]
set vdd_low [expr {max($pcap_finger / 2.0 + 1.65, $pad_top + 1.0)}]
set vdd_high [expr {$vdd_low + 3.0}]
set vss_low [expr {$vdd_high + 1.0}]
set vss_high [expr {$vss_low + 4.0}]

# Order the units of one half from the switches outward
# The halves mirror each other, which puts every node's centroid on the RF node. An odd
# count leaves one unit per node that can only pair with another node's (0 with 3, 1 with 2).
proc sequence {per_node side} {
    set order {}
    set even [expr {2 * ($per_node / 2)}]
    for {set i 0} {$i < 2 * $even} {incr i} {
        set turn [expr {($i / 4) % 2}]
        lappend order [expr {$turn ? 3 - $i % 4 : $i % 4}]
    }
    if {$per_node % 2} {
        lappend order {*}[expr {$side > 0 ? {0 1} : {3 2}}]
    }
    return $order
}
foreach count {mim_per_node pcap_per_node} {
    if {[set $count] % 2} {
        puts "core: $count is odd, so its last unit of each node is not common centroid"
    }
}

proc bank {oy} {
    global channel gap mim_pitch mim_half pcap_half pcap_unit pcap_space row_end band band_width
    global band_space vdd_low vdd_high vss_low vss_high mim_cell pcap_cell pc pcap_fingers pcap_pitch
    global pcap_finger mim_side xs ys strip_end rf_top xn xp mim_per_node pcap_per_node
    global units cap_end band_half

    # Place the final stage
    foreach sx {-1 1} sy {1 1} node {0 1} {
        quadrant 0 $oy $sx $sy $node
    }
    foreach sx {-1 1} sy {-1 -1} node {2 3} {
        quadrant 0 $oy $sx $sy $node
    }
    set ::frame [list 0 $oy 1 1]

    # Fill the RF node between the four switches
    set x [expr {$xs + $strip_end}]
    stack {m3 m4 m5} -$x -$rf_top $x $rf_top
    stack {via3 via4} -$x -$rf_top $x $rf_top

    # Run the rails and the TopMetal2 bands along the row
    rect m3 -$row_end $vdd_low $row_end $vdd_high
    rect m3 -$row_end -$vdd_high $row_end -$vdd_low
    rect m5 -$row_end $vss_low $row_end $vss_high
    rect m5 -$row_end -$vss_high $row_end -$vss_low
    foreach node {0 1 2 3} {
        lassign [dict get $band $node] low high
        rect m7 -$cap_end $low $cap_end $high
    }

    foreach sx {-1 1} {
        set ::frame [list 0 $oy $sx 1]

        # Run the metal 3 bands under the units
        foreach node {0 1 2 3} {
            lassign [dict get $band $node] low high
            rect m3 $channel $low $cap_end $high
        }

        # Place the MIM units, each tapped from its band and tied to the VSS rail
        set order [sequence $mim_per_node $sx]
        for {set i 0} {$i < $mim_half} {incr i} {
            set x [expr {$channel + $gap / 2.0 + ($i + 0.5) * $mim_pitch}]
            place $mim_cell $x 0
            set node [lindex $order $i]
            lassign [dict get $band $node] low high
            set side [expr {$mim_side / 2.0 - 0.2}]
            rect via6 [expr {$x - $side}] $low [expr {$x + $side}] $high
            foreach sy {-1 1} {
                rect m5 [expr {$x - 10}] [expr {$sy * ($mim_side / 2.0 + 0.6)}] [expr {$x + 10}] [expr {$sy * $vss_high}]
            }
        }

        # Stack each band down to metal 3 in every gap, and bridge the MIM plates between bands
        for {set i 0} {$i <= $mim_half} {incr i} {
            set x [expr {$channel + $gap / 2.0 + $i * $mim_pitch}]
            set m5 [expr {$gap / 2.0 - 1.2}]
            set m6 [expr {$gap / 2.0 - 1.44}]
            foreach node {0 1 2 3} {
                lassign [dict get $band $node] low high
                stack {m4 m5} [expr {$x - $m5}] $low [expr {$x + $m5}] $high
                stack {via3 via4} [expr {$x - $m5}] $low [expr {$x + $m5}] $high
                rect m6 [expr {$x - $m6}] $low [expr {$x + $m6}] $high
                rect via5 [expr {$x - $m6 + 0.35}] [expr {$low + 0.35}] [expr {$x + $m6 - 0.35}] [expr {$high - 0.35}]
                rect via6 [expr {$x - $m6}] $low [expr {$x + $m6}] $high
            }
            if {$i == 0 || $i == $mim_half} {
                continue
            }
            set edges [list [expr {-$mim_side / 2.0 - 0.6}]]
            foreach node {3 2 0 1} {
                lassign [dict get $band $node] low high
                lappend edges [expr {$low - 0.6}] [expr {$high + 0.6}]
            }
            lappend edges [expr {$mim_side / 2.0 + 0.6}]
            foreach {low high} $edges {
                rect m5 [expr {$x - $gap / 2.0 - 0.5}] $low [expr {$x + $gap / 2.0 + 0.5}] $high
            }
        }

        # Place the pMOS capacitors and wire their gates to the bands, their sides to VDD
        set order [sequence $pcap_per_node $sx]
        set fingers $pcap_fingers
        set strap [expr {min(3.0, $pcap_pitch - 1.0)}]
        set end [expr {$pcap_finger / 2.0}]
        for {set j 0} {$j < $units} {incr j} {
            set x [expr {$channel + $pcap_space + $pcap_unit / 2.0 + $j * ($pcap_unit + $pcap_space)}]
            place $pcap_cell $x 0
            set reach [expr {$pcap_unit / 2.0 - 0.5}]
            if {$j < $pcap_half} {
                set node [lindex $order $j]
                lassign [dict get $band $node] low high

                # Stack the unit's own band from metal 3 to TopMetal2 over the whole unit
                stack {m4 m5} [expr {$x - $reach}] $low [expr {$x + $reach}] $high
                stack {via3 via4} [expr {$x - $reach}] $low [expr {$x + $reach}] $high
                rect m6 [expr {$x - $reach}] $low [expr {$x + $reach}] $high
                rect via5 [expr {$x - $reach + 0.35}] [expr {$low + 0.35}] [expr {$x + $reach - 0.35}] [expr {$high - 0.35}]
                rect via6 [expr {$x - $reach}] $low [expr {$x + $reach}] $high
            } else {
                # Tie a decoupling unit's gates to metal 3 and up to TopMetal1, where the snubber net runs
                # Plates are split into strips under the 30 um width that needs slits.
                foreach {low high} [list -$band_half -1.0 1.0 $band_half] {
                    stack {m3 m4 via3} [expr {$x - $reach}] $low [expr {$x + $reach}] $high
                    foreach {left right} [list [expr {$x - $reach}] [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$x + $reach}]] {
                        rect via4 $left $low $right $high
                    }
                }
                foreach {left right} [list [expr {$x - $reach}] [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$x + $reach}]] {
                    rect m5 $left -$band_half $right $band_half
                    rect via5 [expr {$left + 0.35}] [expr {-$band_half + 0.35}] [expr {$right - 0.35}] [expr {$band_half - 0.35}]
                }
                set low -$band_half
                set high $band_half
            }
            # Contact each gate on the generator's gate bar beyond the source and drain strips,
            # which leaves room between the strips at a short pitch
            for {set k 0} {$k < $fingers} {incr k} {
                set g [expr {$x + ($k + 0.5 - $fingers / 2.0) * $pcap_pitch}]
                rect m2 [expr {$g - $strap / 2}] [expr {-$end - 0.33}] [expr {$g + $strap / 2}] [expr {$end + 0.33}]
                foreach sy {-1 1} {
                    rect m1 [expr {$g - 0.15}] [expr {$sy * ($end + 0.11)}] [expr {$g + 0.15}] [expr {$sy * ($end + 0.33)}]
                    rect via1 [expr {$g - 0.1}] [expr {$sy * ($end + 0.12)}] [expr {$g + 0.1}] [expr {$sy * ($end + 0.32)}]
                }
                if {$j < $pcap_half} {
                    rect via2 [expr {$g - $strap / 2}] $low [expr {$g + $strap / 2}] $high
                } else {
                    rect via2 [expr {$g - $strap / 2}] $low [expr {$g + $strap / 2}] -1.0
                    rect via2 [expr {$g - $strap / 2}] 1.0 [expr {$g + $strap / 2}] $high
                }
            }
            for {set k 0} {$k <= $fingers} {incr k} {
                set s [expr {$x + ($k - $fingers / 2.0) * $pcap_pitch}]
                foreach sy {-1 1} {
                    rect m2 [expr {$s - 0.1}] [expr {$sy * ($end - 0.5)}] [expr {$s + 0.1}] [expr {$sy * ($vdd_high - 0.1)}]
                    rect m1 [expr {$s - 0.45}] [expr {$sy * ($end + 0.51)}] [expr {$s + 0.45}] [expr {$sy * ($end + 1.2)}]
                    rect via1 [expr {$s - 0.1}] [expr {$sy * ($end + 0.75)}] [expr {$s + 0.1}] [expr {$sy * ($end + 1.1)}]
                    rect via2 [expr {$s - 0.1}] [expr {$sy * ($vdd_low + 0.2)}] [expr {$s + 0.1}] [expr {$sy * ($vdd_high - 0.2)}]
                }
            }
        }
    }
}

# Place both banks, sharing the VSS rail between them
set bank_y [expr {($vss_low + $vss_high) / 2.0}]
set core_top [expr {$bank_y + $vss_high}]
bank $bank_y
bank -$bank_y
set frame {0 0 1 1}

# Run the supply columns and gate lines through both banks
foreach sx {-1 1} {
    set frame [list 0 0 $sx 1]
    rect m4 [expr {$xn - 1.2}] -$core_top [expr {$xn + 1.2}] $core_top
    rect m4 [expr {$xp - 2.0}] -$core_top [expr {$xp + 2.0}] $core_top
    foreach y [list $bank_y -$bank_y] {
        foreach sy {-1 1} {
            rect via3 [expr {$xp - 2.0}] [expr {$y + $sy * $vdd_low}] [expr {$xp + 2.0}] [expr {$y + $sy * $vdd_high}]
            rect via4 [expr {$xn - 1.2}] [expr {$y + $sy * $vss_low}] [expr {$xn + 1.2}] [expr {$y + $sy * $vss_high}]
        }
    }
    foreach line [list $gate_inner $gate_outer] {
        rect m2 $line -$core_top [expr {$line + 1.0}] $core_top
    }
}

# Strap the supply from the core's middle to the decoupling at both row ends
# VSS runs between the banks and VDD along both outer edges, each on TopMetal1 and TopMetal2
# tied by TopVia2 along its whole length. The storage bands hold TopMetal2 over the banks up to
# cap_end, and the switches' landings hold TopMetal1 near the middle, so the straps step around them.
# TopMetal2 keeps 5 um from the bands, which the recommended rule TM2.bR asks beside a wide line.
set tm1_space 1.64
set tm2_space 2.0
set tm2_wide_space 5.0
set band_inner [expr {$bank_y - $band_half}]
set band_outer [expr {$bank_y + $band_half}]
set landing_reach 0.0
foreach node {0 1 2 3} {
    lassign [storage_band $node] low high
    set landing_reach [expr {max($landing_reach, $pad_top + 0.45, $high)}]
}
set landing_clear [expr {$tm1_end + $tm1_space}]
set vss_tm1 [expr {$band_inner - $tm1_space}]
set vss_tm1_middle [expr {$bank_y - $landing_reach - $tm1_space}]
set vss_tm2 [expr {$band_inner - $tm2_wide_space}]
set vdd_tm1 [expr {$band_outer + $tm1_space}]
set vdd_tm1_middle [expr {$bank_y + $landing_reach + $tm1_space}]
set vdd_tm2 [expr {$band_outer + $tm2_wide_space}]
set vdd_rail_low [expr {$bank_y + $vdd_low}]
set vdd_rail_high [expr {$bank_y + $vdd_high}]
set vdd_m5_high [expr {$bank_y + $vss_low - 0.5}]
set column_gap [expr {$xn + 1.2 + 0.3}]
set decap_first [expr {$channel + $pcap_space + $pcap_half * ($pcap_unit + $pcap_space)}]
set decap_last [expr {$row_end - $pcap_space}]

# Size the snubber pads beyond the row ends, one snubber for each bank's decoupling there
set snubber_x [expr {$row_end + 2.25 + $snubber_width / 2.0}]
set snubber_reach [expr {$snubber_width / 2.0 - 0.07}]
set snubber_end [expr {$snubber_x + $snubber_reach}]
set pad_inner [expr {$snubber_length / 2.0 + 0.06}]
set via_inner [expr {$pad_inner + 0.9}]
set pad_outer [expr {$pad_inner + 9.3}]
set snubber_y $band_inner
set decap_reach [expr {$pcap_unit / 2.0 - 0.5}]
set damp_left [expr {$row_end - $pcap_space - 0.5 + $tm1_space}]
set damp_low $band_inner
set damp_high [expr {$band_inner + 29.7}]

# Run VSS between the banks out to the snubbers' lower ends, tied to the rail at the middle
# Contact areas are drawn whole or a cut space apart, so that no cut lands on a seam.
set frame {0 0 1 1}
set vss_rail [expr {$bank_y - $vss_low}]
set via6_middle [expr {$landing_clear - 1.0}]
rect m6 -$landing_clear -$vss_tm1_middle $landing_clear $vss_tm1_middle
rect m7 -$snubber_end -$vss_tm2 $snubber_end $vss_tm2
rect via6 -$via6_middle -[expr {min($vss_tm1_middle, $vss_tm2)}] $via6_middle [expr {min($vss_tm1_middle, $vss_tm2)}]
rect via5 -$channel -$vss_rail $channel $vss_rail
foreach sx {-1 1} {
    set frame [list 0 0 $sx 1]
    rect m6 $landing_clear -$vss_tm1 $snubber_end $vss_tm1
    rect via6 $landing_clear -[expr {min($vss_tm1, $vss_tm2)}] $snubber_end [expr {min($vss_tm1, $vss_tm2)}]
}

foreach sy {-1 1} {
    set frame [list 0 0 1 $sy]

    # Run VDD along the outer edge out to both row ends
    rect m6 -$landing_clear $vdd_tm1_middle $landing_clear $core_top
    rect m7 -$row_end $vdd_tm2 $row_end $core_top
    rect via6 -$via6_middle [expr {max($vdd_tm1_middle, $vdd_tm2)}] $via6_middle $core_top

    # Tie the outer VDD rail up to the strap at the middle
    # Metal 4 stops short of the VSS supply columns, which cross the rail there.
    set inner [expr {$xn - 1.5}]
    stack {m4 via3} -$inner $vdd_rail_low $inner $vdd_rail_high
    rect via4 -$inner $vdd_rail_low $inner $vdd_rail_high
    rect m5 -$channel $vdd_rail_low $channel $vdd_m5_high
    rect via5 -$channel [expr {$vdd_tm1_middle + 0.32}] $channel $vdd_m5_high

    foreach sx {-1 1} {
        set frame [list 0 0 $sx $sy]
        rect m6 $landing_clear $vdd_tm1 $row_end $core_top
        rect via6 $landing_clear [expr {max($vdd_tm1, $vdd_tm2)}] $row_end $core_top
        stack {m4 via3} $column_gap $vdd_rail_low $channel $vdd_rail_high
        rect via4 $column_gap $vdd_rail_low $channel $vdd_rail_high

        # Tie the rail up to the strap along the decoupling
        stack {m4 via3} $cap_end $vdd_rail_low $row_end $vdd_rail_high
        rect via4 $cap_end $vdd_rail_low $row_end $vdd_rail_high
        rect m5 $cap_end $vdd_rail_low $row_end $vdd_m5_high
        rect via5 $cap_end $vdd_rail_low [expr {$row_end - 0.35}] $vdd_m5_high

        # Rise from every decoupling unit's gate plates to the TopMetal2 plate of its snubber net
        for {set j $pcap_half} {$j < $units} {incr j} {
            set x [expr {$channel + $pcap_space + $pcap_unit / 2.0 + $j * ($pcap_unit + $pcap_space)}]
            foreach {left right} [list [expr {$x - $decap_reach}] [expr {$x - 1.0}] [expr {$x + 1.0}] [expr {$x + $decap_reach}]] {
                rect m6 $left $band_inner $right $band_outer
                rect via6 [expr {max($left, $cap_end + $tm2_space)}] $damp_low $right $damp_high
            }
        }
        rect m7 [expr {$cap_end + $tm2_space}] $damp_low $snubber_end $damp_high
        rect m6 $damp_left $band_inner $snubber_end $band_outer
        rect via6 $damp_left $damp_low $snubber_end $damp_high

        # Place the snubber and bring its ends up to the plate and down to the VSS strap
        place $snubber_cell $snubber_x $snubber_y
        set left [expr {$snubber_x - $snubber_reach}]
        foreach end {1 -1} {
            set near [expr {$snubber_y + $end * $pad_inner}]
            set via [expr {$snubber_y + $end * $via_inner}]
            set far [expr {$snubber_y + $end * $pad_outer}]
            rect m2 $left $near $snubber_end $far
            stack {m3 m4 m5 via2 via3 via4} $left $via $snubber_end $far
            rect via5 [expr {$left + 0.35}] [expr {$via + $end * 0.35}] [expr {$snubber_end - 0.35}] [expr {$far - $end * 0.35}]
        }
    }
}
set core_end [expr {$snubber_x + $snubber_width / 2.0 + 0.5}]

# Label the ports
set frame {0 0 1 1}
pin N1 m3 0 $bank_y
pin N2 m3 0 -$bank_y
foreach sy {-1 1} {
    pin VDD m7 0 [expr {$sy * ($vdd_tm2 + $core_top) / 2.0}]
}
pin VSS m7 0 0
foreach name {G0 G2 G1 G3} x [list -$gate_outer -$gate_inner $gate_outer $gate_inner] {
    pin $name m2 [expr {$x + ($x < 0 ? -0.5 : 0.5)}] [expr {-$core_top + 0.5}]
}

# Write the GDS
# Magic leaves out the EXTBlock and nSD of rhigh, which must equal its pSD. KLayout adds
# them on the way to the final file.
set raw [file rootname $output]_magic.gds
file mkdir [file dirname $output]
select top cell
gds write $raw
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    if cell.name.startswith("rhigh"):
        implant = db.Region(cell.shapes(layout.layer(14, 0)))
        for number, datatype in ((7, 0), (111, 0)):
            cell.shapes(layout.layer(number, datatype)).insert(implant)
layout.write(sys.argv[2])
} $raw $output
file delete $raw
puts "core: wrote $output"

# Collect the report lines, printed and written beside the GDS
set report_lines {}
proc report {line} {
    puts $line
    lappend ::report_lines $line
}

# Report area and device count
set width [expr {2 * $core_end}]
set height [expr {2 * $core_top}]
report [format "core_area_mm2 = %.4f (%.1f x %.1f um)" [expr {$width * $height / 1e6}] $width $height]
set devices [expr {8 * ($switch_fingers + $nmos_fingers + $pmos_fingers + 1) \
    + 2 * 4 * ($mim_per_node + $pcap_per_node * $pcap_fingers) + 2 * 2 * $decap_per_half * $pcap_fingers + 4}]
report "devices_drawn = $devices (every finger counted)"
report [format "pcap_drawn_um = %.2f per node (schematic %.2f)" \
    [expr {$pcap_per_node * $pcap_fingers * $pcap_finger}] [expr {$pcap_per_node * $pcap_width}]]
report [format "decap_drawn_um = %.2f per row end, each bank's half on VSS through its own snubber" [expr {2 * $decap_per_half * $pcap_fingers * $pcap_finger}]]

# Report wiring resistance of each switch path
# The RF side runs through the metal 3 to 5 fill from the middle of the four switches to
# the drain strap. The storage side runs up the landing and along TopMetal1 to the node's
# TopMetal2 band. Via cuts are counted in each path.
set rf_width [expr {2 * $rf_top}]
set strap [expr {2 * $strip_end}]
set rf_wire [expr {[wire_ohm {m3 m4 m5} $xs $rf_width] \
    + [wire_ohm {m3 m4 m5} [expr {$ys - ([dict get $sw strip] + 0.3) / 2.0}] $strap]}]
set landing [expr {$pad_top - $ys - 0.3}]
set landing_width [expr {$xs + $strip_end - $pad_edge}]
set storage_via [expr {[via_ohm via3 $landing_width $landing] + [via_ohm via4 $landing_width $landing] \
    + [via_ohm via5 [expr {$xs + $strip_end - $tm1_edge - 0.35}] $landing]}]
set tm1_width [expr {$tm1_end - $tm1_edge}]
set worst 0.0
foreach node {0 1 2 3} {
    lassign [storage_band $node] low high
    set from [expr {($ys + 0.3 + $pad_top) / 2.0}]
    set to [expr {($low + $high) / 2.0}]
    set storage_wire [expr {[wire_ohm {m6} [expr {abs($to - $from)}] $tm1_width] \
        + [wire_ohm {m3 m4 m5} [expr {$landing / 2.0}] $landing_width]}]
    set via [expr {$storage_via + [via_ohm via6 $tm1_width [expr {$high - $low}]]}]
    set storage($node) [expr {$storage_wire + $via}]
    set path [expr {$rf_wire + $storage($node)}]
    set worst [expr {max($worst, $path)}]
    report [format "switch %d: %.3f ohm (RF side %.3f on metal 3 to 5, storage side %.3f on the landing and TopMetal1, via cuts %.3f)" \
        $node $path $rf_wire $storage_wire $via]
}
report [format "wiring_ohm = %.3f (worst switch path)" $worst]

# Report each path from a switch's storage strap to every capacitor unit of its node
# Past the landing the current runs along the node's TopMetal2 band and drops through the
# unit's own via stack into the metal 3 band under its gate straps. The metal 3 band in
# parallel is left out, since its sheet resistance is eight times TopMetal2's.
set stack_width [expr {$pcap_unit - 1.0}]
set unit_via [expr {[via_ohm via6 $stack_width $band_width] + [via_ohm via5 [expr {$stack_width - 0.7}] [expr {$band_width - 0.7}]] \
    + [via_ohm via4 $stack_width $band_width] + [via_ohm via3 $stack_width $band_width]}]
set land_x [expr {($tm1_edge + $tm1_end) / 2.0}]
set worst_unit 0.0
foreach node {0 1 2 3} side {-1 1 -1 1} {
    set paths {}
    foreach sx {-1 1} {
        set order [sequence $pcap_per_node $sx]
        for {set j 0} {$j < $pcap_half} {incr j} {
            if {[lindex $order $j] != $node} {
                continue
            }
            set x [expr {$sx * ($channel + $pcap_space + $pcap_unit / 2.0 + $j * ($pcap_unit + $pcap_space))}]
            set ohm [expr {$storage($node) + [wire_ohm {m7} [expr {abs($x - $side * $land_x)}] $band_width] + $unit_via}]
            set worst_unit [expr {max($worst_unit, $ohm)}]
            lappend paths [format "%.0f:%.3f" $x $ohm]
        }
    }
    report "node $node units (x um:ohm): [join $paths { }]"
}
report [format "unit_path_ohm = %.3f (worst storage strap to unit, TopMetal2 band %.2f um wide)" $worst_unit $band_width]

# Report the poly gate resistance that the simulation adds to each C_B
set gate_ohm [expr {7.0 * $pcap_finger / $pcap_length / 12.0 / ($pcap_fingers * $pcap_per_node)}]
report [format "pcap_gate_ohm = %.3f (poly gates contacted at both ends, per node)" $gate_ohm]

# Report the supply path of each row end, from the VDD and VSS pins to its decoupling
# The pins lie on the TopMetal2 straps at the middle. VDD drops to each outer rail along the
# decoupling, whose units draw it along the strap, so that part counts a third of its length.
# VSS runs between the banks to both snubbers' lower ends. TopMetal1 and TopMetal2 share each
# strap's current, since TopVia2 ties them all along.
proc strap_ohm {length tm1 tm2} {
    return [expr {$length / ($tm1 / $::sheet(m6) + $tm2 / $::sheet(m7))}]
}

set rail_height [expr {$vdd_high - $vdd_low}]
set vdd_strap [expr {[strap_ohm $landing_clear [expr {$core_top - $vdd_tm1_middle}] [expr {$core_top - $vdd_tm2}]] \
    + [strap_ohm [expr {$decap_first - $landing_clear + ($decap_last - $decap_first) / 3.0}] \
        [expr {$core_top - $vdd_tm1}] [expr {$core_top - $vdd_tm2}]]}]
set drop [expr {$row_end - $cap_end}]
set vdd_drop [expr {[via_ohm via5 [expr {$drop - 0.35}] [expr {$vdd_m5_high - $vdd_rail_low}]] + [via_ohm via4 $drop $rail_height] \
    + [via_ohm via3 $drop $rail_height]}]
set rail_vdd [expr {($vdd_strap + $vdd_drop) / 2.0}]

set vss_strap [expr {[strap_ohm $landing_clear [expr {2 * $vss_tm1_middle}] [expr {2 * $vss_tm2}]] \
    + [strap_ohm [expr {$snubber_x - $landing_clear}] [expr {2 * $vss_tm1}] [expr {2 * $vss_tm2}]]}]
set pad_width [expr {2 * $snubber_reach}]
set pad_height [expr {$pad_outer - $via_inner}]
set pad_stack [expr {[via_ohm via5 [expr {$pad_width - 0.7}] [expr {$pad_height - 0.7}]] \
    + [via_ohm via4 $pad_width $pad_height] + [via_ohm via3 $pad_width $pad_height] + [via_ohm via2 $pad_width $pad_height]}]
set rail_vss [expr {$vss_strap + $pad_stack / 2.0}]
set rails [expr {$rail_vdd + $rail_vss}]
report [format "rail_vdd_ohm = %.3f per row end (two outer edges in parallel, each with straps %.3f and its drop to the rail %.3f)" \
    $rail_vdd $vdd_strap $vdd_drop]
report [format "rail_vss_ohm = %.3f per row end (strap %.3f, both snubbers' lower pad stacks %.3f)" \
    $rail_vss $vss_strap [expr {$pad_stack / 2.0}]]
report [format "rails_ohm = %.3f (VDD plus VSS per row end)" $rails]

# Report the middle's stacks from the straps down to the rails, which feed the final stage
set vdd_middle [expr {1.0 / (1.0 / [via_ohm via3 [expr {$xn - 1.5}] $rail_height] + 1.0 / [via_ohm via3 [expr {$channel - $column_gap}] $rail_height]) \
    + 1.0 / (1.0 / [via_ohm via4 [expr {$xn - 1.5}] $rail_height] + 1.0 / [via_ohm via4 [expr {$channel - $column_gap}] $rail_height]) \
    + [via_ohm via5 $channel [expr {$vdd_m5_high - $vdd_tm1_middle - 0.32}]]}]
set vss_middle [via_ohm via5 $channel [expr {2 * $vss_rail}]]
report [format "middle stacks: VDD %.3f ohm to each outer rail, VSS %.3f ohm to the middle rail, each side of the middle" $vdd_middle $vss_middle]

# Report the snubber branch of each bank at each row end, from the VDD rail through its units to the VSS strap
# The rsil is taken at the kit's 7 ohm per square and 4.5 ohm um at each end. The units' source
# and drain strips take VDD from the outer rail alone, through a via1, a metal 2 strap and its via2
# cuts and then along the finger's metal 1, fed from one end. Their gates rise in parallel, and the
# TopMetal2 plate is counted from their middle.
set end [expr {$pcap_finger / 2.0}]
set sd_strip [expr {[via_ohm via1 0.2 0.35] + [wire_ohm {m2} [expr {$vdd_low + 0.2 - $end - 1.1}] 0.2] \
    + [via_ohm via2 0.2 [expr {$rail_height - 0.4}]] + [wire_ohm {m1} [expr {2 * $end}] 0.3] / 3.0}]
set decap_sd [expr {$sd_strip / ($decap_per_half * ($pcap_fingers + 1))}]
set rsil_width [expr {$snubber_width + 0.01}]
set rsil_ohm [expr {(7.0 * $snubber_length + 2 * 4.5) / $rsil_width}]
set piece [expr {$decap_reach - 1.0}]
set plate [expr {$band_half - 1.0}]
set rise [expr {([via_ohm via4 $piece $plate] / 4 + [via_ohm via5 [expr {$piece - 0.7}] [expr {2 * $band_half - 0.7}]] / 2 \
    + [via_ohm via6 $piece [expr {$damp_high - $damp_low}]] / 2) / $decap_per_half}]
set middle [expr {$channel + $pcap_space + $pcap_unit / 2.0 + ($pcap_half + ($decap_per_half - 1) / 2.0) * ($pcap_unit + $pcap_space)}]
set run [wire_ohm {m7} [expr {$snubber_x - $middle}] [expr {$damp_high - $damp_low}]]
set pads [expr {[via_ohm via6 [expr {$snubber_end - $damp_left}] [expr {$damp_high - $damp_low}]] + $pad_stack}]
set snubber_wire [expr {$rise + $run + $pads}]
set decap_gate [expr {7.0 * $pcap_finger / $pcap_length / 12.0 / ($decap_per_half * $pcap_fingers)}]
set unseen [expr {$decap_sd + $snubber_wire + $decap_gate}]
set branch [expr {$rsil_ohm + $unseen}]
report [format "snubber: %.3f ohm a branch (rsil %.3f at %.2f x %.2f um, source and drain straps %.3f, gate wiring %.3f on TopMetal1 and TopMetal2 with its via stacks, poly gates %.3f)" \
    $branch $rsil_ohm $snubber_width $snubber_length $decap_sd $snubber_wire $decap_gate]
report [format "snubber_wiring_ohm = %.3f (a branch's drawn wiring and poly gates, left out of the extraction)" $unseen]

# Report each row end's series resistance against the sizing rule
# Both row ends together must give half of sqrt(L / C) of the 0.5 nH bond loop with 200 pF,
# so each row end takes twice that, and its two branches lie in parallel behind its rails.
set target [expr {2 * 0.5 * sqrt(0.5e-9 / 200e-12)}]
set series [expr {$rails + $branch / 2.0}]
set length [expr {((2 * ($target - $rails) - $unseen) * $rsil_width - 2 * 4.5) / 7.0}]
report [format "snubber_ohm = %.3f per row end (rails %.3f, two branches in parallel %.3f), target %.3f" \
    $series $rails [expr {$branch / 2.0}] $target]
report [format "snubber_length_um = %.3f meets the target at %.2f um width (drawn %.2f)" $length $snubber_width $snubber_length]

# Write the report beside the GDS for the supply ring study
set handle [open [file rootname $output]_report.txt w]
puts -nonewline $handle [join $report_lines "\n"]
puts $handle ""
close $handle
puts "core: wrote [file rootname $output]_report.txt"

quit -noprompt
