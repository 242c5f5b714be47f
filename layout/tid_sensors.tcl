# tid_sensors layout
source layout/draw.tcl
open_cell tid_sensors

# Sensor islands
# Six devices a column at a pitch of 2.52 um, so that the n-tap rings of neighbours overlap
# exactly; rows 0 and 5 are dummies with every terminal on the ring (the source).
set pitch 2.52
set order {1 2 3 3 2 1}
set bus_y {1 {19.0 21.0} 2 {23.0 25.0} 3 {27.0 29.0}}

for {set island 0} {$island < 6} {incr island} {
    set sensor [lindex $order $island]
    set cx [expr {11.0 + 22.0 * $island}]
    lassign [dict get $bus_y $sensor] source_y gate_y

    for {set row 0} {$row < 6} {incr row} {
        set y [expr {1.735 + $pitch * $row}]

        # draw one instance
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 w 0.5 l 16]
        place $cell $cx $y

        # tie body to source
        rect locali [expr {$cx - 8.73}] [expr {$y - 0.085}] [expr {$cx - 8.23}] [expr {$y + 0.085}]
        rect metal1 [expr {$cx - 9.25}] [expr {$y - 0.25}] [expr {$cx - 8.03}] [expr {$y + 0.25}]

        if {$row == 0 || $row == 5} {
            # tie dummy drain and gates to the ring
            rect locali [expr {$cx + 8.23}] [expr {$y - 0.085}] [expr {$cx + 8.73}] [expr {$y + 0.085}]
            rect locali [expr {$cx - 0.3}] [expr {$y + 0.655}] [expr {$cx + 0.3}] [expr {$y + 1.175}]
            rect locali [expr {$cx - 0.3}] [expr {$y - 1.175}] [expr {$cx + 0.3}] [expr {$y - 0.655}]
        } else {
            # drain to the VSS rail
            rect metal1 [expr {$cx + 8.03}] [expr {$y - 0.25}] [expr {$cx + 9.25}] [expr {$y + 0.25}]
            if {$row < 4} {
                # join gate to the next row
                rect metal1 [expr {$cx - 0.3}] [expr {$y + 0.455}] [expr {$cx + 0.3}] [expr {$y + $pitch - 0.455}]
            }
        }
    }

    # source rail, up to its bus
    rect metal1 [expr {$cx - 9.25}] 1.485 [expr {$cx - 8.65}] 17.9
    via via1 metal1 metal2 [expr {$cx - 8.95}] 17.6
    rect metal2 [expr {$cx - 9.2}] 17.4 [expr {$cx - 8.7}] [expr {$source_y + 0.4}]
    via via2 metal2 metal3 [expr {$cx - 8.95}] $source_y

    # gate, up to its bus
    set gate_via_y [expr {1.735 + 3.5 * $pitch}]
    via via1 metal1 metal2 $cx $gate_via_y
    rect metal2 [expr {$cx - 0.25}] $gate_via_y [expr {$cx + 0.25}] [expr {$gate_y + 0.4}]
    via via2 metal2 metal3 $cx $gate_y

    # drain rail, down to the VSS strap
    rect metal1 [expr {$cx + 8.65}] -2.0 [expr {$cx + 9.25}] [expr {1.735 + 4 * $pitch + 0.25}]
}

# sensor buses
dict for {sensor levels} $bus_y {
    foreach y $levels {
        rect metal3 0.5 [expr {$y - 0.4}] 132.0 [expr {$y + 0.4}]
    }
}
rect metal1 -3.0 -2.0 135.0 -1.4

# Check resistor
# Eight strips in one generator call, turned to run along the row: the outer two are dummies
# with both heads on the ring (VSS), the inner six in series from S4 to G4.
set rx 66.0
set ry -9.0
set strip_length 106.8
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l $strip_length nx 8]
place $cell $rx $ry 90

set head [expr {$strip_length / 2.0}]
proc strip_y {j} {
    return [expr {$::ry + ($j - 3.5) * 0.83}]
}

# tie dummy heads to the ring
foreach j {0 7} {
    set y [strip_y $j]
    rect locali [expr {$rx + $head + 2.08}] [expr {$y - 0.085}] [expr {$rx + $head + 2.56}] [expr {$y + 0.085}]
    rect locali [expr {$rx - $head - 2.56}] [expr {$y - 0.085}] [expr {$rx - $head - 2.08}] [expr {$y + 0.085}]
}

# join strips in series
foreach {j side} {1 1 2 -1 3 1 4 -1 5 1} {
    set x [expr {$rx + $side * ($head + 1.0)}]
    rect metal1 [expr {$x - 0.5}] [expr {[strip_y $j] - 0.125}] [expr {$x + 0.5}] [expr {[strip_y [expr {$j + 1}]] + 0.125}]
}

# R4 ends
foreach {j name} {1 S4 6 G4} {
    set y [strip_y $j]
    rect metal1 [expr {$rx - $head - 5.0}] [expr {$y - 0.125}] [expr {$rx - $head - 1.0}] [expr {$y + 0.125}]
}

# tie the resistor ring to VSS
rect viali [expr {$rx + $head + 2.56}] [expr {$ry - 1.0}] [expr {$rx + $head + 2.73}] [expr {$ry + 1.0}]
rect metal1 [expr {$rx + $head + 2.5}] [expr {$ry - 1.1}] [expr {$rx + $head + 2.8}] [expr {$ry + 1.1}]
rect metal1 [expr {$rx + $head + 2.5}] [expr {$ry - 0.3}] 135.0 [expr {$ry + 0.3}]

# P-tap ring
tap_ring psubdiff psubdiffcont -3.0 -16.0 135.0 32.0

paint_vias

# Ports
set index 1
foreach {name y} {S1 19.0 G1 21.0 S2 23.0 G2 25.0 S3 27.0 G3 29.0} {
    port_label $name metal3 0.6 [expr {$y - 0.3}] 1.6 [expr {$y + 0.3}] $index
    incr index
}
foreach {name j} {S4 1 G4 6} {
    set y [strip_y $j]
    port_label $name metal1 [expr {$rx - $head - 4.8}] [expr {$y - 0.1}] [expr {$rx - $head - 4.0}] [expr {$y + 0.1}] $index
    incr index
}
port_label VSS metal1 -2.9 5.0 -2.5 6.0 $index

write_cell
quit -noprompt
