# pad_pair layout
source layout/draw.tcl
open_cell pad_pair

# Place a g5v0d10v5 MOS with its fingers' gates joined and its ring tied to the outer
# (source) columns. Odd columns are drains; their m2 plate is the upper half of the
# device when drain_up is 1, else the lower half, and the sources take the other half.
proc mos {type w l nf cx cy drain_up} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 w $w l $l nf $nf]
    place $cell $cx $cy
    set pitch [expr {$l + 0.29}]
    set half [expr {$w / 2.0}]
    set gate_gap [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set x0 [expr {$cx - $nf / 2.0 * $pitch}]
    set x1 [expr {$cx + $nf / 2.0 * $pitch}]

    # join gates
    rect metal1 $x0 [expr {$cy + $half + $gate_gap}] $x1 [expr {$cy + $half + $gate_gap + 0.23}]
    rect metal1 $x0 [expr {$cy - $half - $gate_gap - 0.23}] $x1 [expr {$cy - $half - $gate_gap}]

    # tie ring to the outer columns
    rect locali [expr {$x0 - 0.585}] [expr {$cy - 0.085}] [expr {$x0 - 0.085}] [expr {$cy + 0.085}]
    rect locali [expr {$x1 + 0.085}] [expr {$cy - 0.085}] [expr {$x1 + 0.585}] [expr {$cy + 0.085}]

    # columns to their plates
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {($k % 2 == 1) == ($drain_up == 1)} {
            set y1 [expr {$cy + 0.25}]
            set y2 [expr {$cy + $half - 0.3}]
        } else {
            set y1 [expr {$cy - $half + 0.3}]
            set y2 [expr {$cy - 0.25}]
        }
        rect metal1 [expr {$x - 0.16}] [expr {$y1 - 0.1}] [expr {$x + 0.16}] [expr {$y2 + 0.1}]
        via_bar via1 metal1 metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    rect metal2 [expr {$x0 - 0.3}] [expr {$cy + 0.15}] [expr {$x1 + 0.3}] [expr {$cy + $half - 0.2}]
    rect metal2 [expr {$x0 - 0.3}] [expr {$cy - $half + 0.2}] [expr {$x1 + 0.3}] [expr {$cy - 0.15}]
    return [list $x0 $x1 [expr {$cy + $half + $gate_gap}] [expr {$cy - $half - $gate_gap}]]
}

set vdd_y 125.5
set vss_y -3.5

# Draw an n-tap ring in a 1.4 um n-well band whose inner edge is the given box, with metal1
# on the named sides.
proc nwell_ring {left bottom right top metal_sides} {
    set outer 1.4
    rect nwell [expr {$left - $outer}] [expr {$bottom - $outer}] [expr {$right + $outer}] $bottom
    rect nwell [expr {$left - $outer}] $top [expr {$right + $outer}] [expr {$top + $outer}]
    rect nwell [expr {$left - $outer}] $bottom $left $top
    rect nwell $right $bottom [expr {$right + $outer}] $top
    tap_ring nsubdiff nsubdiffcont [expr {$left - 1.0}] [expr {$bottom - 1.0}] \
        [expr {$right + 1.0}] [expr {$top + 1.0}] $metal_sides
}

# Test pads
# Primary diodes below and above the pad's plate, the series resistor beside them, and the
# secondary diodes on the internal spine; the pw2nd rings reach VSS through metal.
proc pad_group {ox pad internal index} {
    set stripes {-5.49 -1.83 1.83 5.49}

    # primary diodes
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w 2 l 50 nx 4]
    place $cell $ox 27.0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 w 2 l 50 nx 4]
    place $cell $ox 82.0
    foreach s $stripes {
        set x [expr {$ox + $s}]
        via_bar via1 metal1 metal2 [expr {$x - 0.6}] 3.5 [expr {$x + 0.6}] 50.5
        via_bar via1 metal1 metal2 [expr {$x - 0.6}] 58.5 [expr {$x + 0.6}] 105.5
        rect viali [expr {$x - 1.03}] 107.34 [expr {$x + 1.03}] 107.51
        rect viali [expr {$x - 1.03}] 1.49 [expr {$x + 1.03}] 1.66
    }
    rect metal2 [expr {$ox - 7.2}] 3.0 [expr {$ox + 7.2}] 106.0

    # n-well rings to VDD
    rect metal1 [expr {$ox - 7.2}] 107.28 [expr {$ox + 7.2}] 107.57
    rect metal1 [expr {$ox - 1.0}] 107.28 [expr {$ox + 1.0}] 126.0
    via via1 metal1 metal2 $ox $::vdd_y

    # p-tap rings to VSS
    rect metal1 [expr {$ox - 7.2}] 1.43 [expr {$ox + 7.2}] 1.72
    rect metal1 [expr {$ox - 1.0}] -4.5 [expr {$ox + 1.0}] 1.72
    via via1 metal1 metal2 $ox $::vss_y

    # n-well guard ring round the pw2nd diode, to VDD up its right side
    # It collects the electrons that the n+ stripes inject while the pad is below VSS. Its
    # bottom bar has no metal1, because the p-tap's VSS strap crosses it there.
    set inner [list [expr {$ox - 7.45}] 1.04 [expr {$ox + 7.45}] 52.96]
    nwell_ring {*}$inner {left top right}
    rect metal1 [expr {$ox + 8.35}] 53.46 [expr {$ox + 9.6}] 53.86
    rect metal1 [expr {$ox + 9.0}] 53.46 [expr {$ox + 9.6}] 126.0
    via via1 metal1 metal2 [expr {$ox + 9.3}] $::vdd_y

    # pd2nw diode's outer p-tap ring to VSS down the left side
    # The generator draws the ring in li alone; metal1 on three bars makes it a guard ring for
    # the holes that the p+ stripes inject while the pad is above VDD. The top bar is left out,
    # because the n-well's VDD strap crosses it.
    rect viali [expr {$ox - 7.69}] 56.5 [expr {$ox - 7.52}] 107.5
    rect viali [expr {$ox + 7.52}] 56.5 [expr {$ox + 7.69}] 107.5
    rect viali [expr {$ox - 7.0}] 55.8 [expr {$ox + 7.0}] 55.97
    rect metal1 [expr {$ox - 7.75}] 55.74 [expr {$ox - 7.46}] 107.56
    rect metal1 [expr {$ox + 7.46}] 55.74 [expr {$ox + 7.75}] 107.56
    rect metal1 [expr {$ox - 7.75}] 55.74 [expr {$ox + 7.75}] 56.03
    rect metal1 [expr {$ox - 9.9}] 56.3 [expr {$ox - 7.46}] 56.9
    via via1 metal1 metal2 [expr {$ox - 9.6}] 56.6
    rect metal2 [expr {$ox - 9.9}] [expr {$::vss_y - 1.5}] [expr {$ox - 9.3}] 56.9

    # series resistor
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po w 2 l 21]
    place $cell [expr {$ox + 11.0}] 40.0
    via via1 metal1 metal2 [expr {$ox + 11.0}] 28.4
    rect metal2 [expr {$ox + 6.5}] 28.1 [expr {$ox + 11.3}] 28.7
    via via1 metal1 metal2 [expr {$ox + 11.0}] 51.6
    rect metal2 [expr {$ox + 10.7}] 51.3 [expr {$ox + 17.6}] 51.9

    # secondary diodes
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 w 2 l 25]
    place $cell [expr {$ox + 17.0}] 40.0
    via_bar via1 metal1 metal2 [expr {$ox + 16.4}] 29.0 [expr {$ox + 17.6}] 51.0
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 w 2 l 25]
    place $cell [expr {$ox + 17.0}] 82.0
    via_bar via1 metal1 metal2 [expr {$ox + 16.4}] 71.0 [expr {$ox + 17.6}] 93.0
    rect viali [expr {$ox + 15.97}] 94.84 [expr {$ox + 18.03}] 95.01
    rect metal1 [expr {$ox + 15.9}] 94.78 [expr {$ox + 18.1}] 95.07
    rect metal1 [expr {$ox + 16.5}] 94.78 [expr {$ox + 17.5}] 126.0
    via via1 metal1 metal2 [expr {$ox + 17.0}] $::vdd_y

    # n-well guard ring round the secondary pw2nd diode, to VDD up its right side
    nwell_ring [expr {$ox + 15.04}] 26.54 [expr {$ox + 18.96}] 53.46 {left top right}
    rect metal1 [expr {$ox + 19.86}] 53.96 [expr {$ox + 20.6}] 54.36
    rect metal1 [expr {$ox + 20.0}] 53.96 [expr {$ox + 20.6}] 126.0
    via via1 metal1 metal2 [expr {$ox + 20.3}] $::vdd_y

    # secondary pd2nw diode's outer p-tap ring to the primary's in metal2
    rect viali [expr {$ox + 14.8}] 68.5 [expr {$ox + 14.97}] 95.5
    rect viali [expr {$ox + 19.03}] 68.5 [expr {$ox + 19.2}] 95.5
    rect viali [expr {$ox + 15.5}] 68.3 [expr {$ox + 18.5}] 68.47
    rect metal1 [expr {$ox + 14.74}] 68.24 [expr {$ox + 15.03}] 95.56
    rect metal1 [expr {$ox + 18.97}] 68.24 [expr {$ox + 19.26}] 95.56
    rect metal1 [expr {$ox + 14.74}] 68.24 [expr {$ox + 19.26}] 68.53
    rect metal1 [expr {$ox + 7.46}] 68.7 [expr {$ox + 8.5}] 69.3
    via via1 metal1 metal2 [expr {$ox + 8.2}] 69.0
    via via1 metal1 metal2 [expr {$ox + 15.0}] 69.0
    rect metal2 [expr {$ox + 7.9}] 68.7 [expr {$ox + 15.3}] 69.3

    # internal spine
    rect metal2 [expr {$ox + 16.3}] 28.8 [expr {$ox + 17.7}] 93.2
    return [list [expr {$ox - 1.0}] 60.0 [expr {$ox + 1.0}] 62.0 [expr {$ox + 16.5}] 60.0 [expr {$ox + 17.5}] 62.0]
}

set force_labels [pad_group 0.0 ATB_FORCE FORCE_INT 1]
set sense_labels [pad_group 32.0 ATB_SENSE SENSE_INT 2]

# Trigger resistor
# Five 100 um strips in series, VDD at strip 0's top and the trigger at strip 4's foot.
set tx 56.0
set ty 62.0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 100 nx 5]
place $cell $tx $ty
proc strip_x {j} {
    return [expr {$::tx + ($j - 2) * 0.83}]
}
foreach {j side} {0 -1 1 1 2 -1 3 1} {
    set y [expr {$ty + $side * 51.0}]
    rect metal1 [expr {[strip_x $j] - 0.125}] [expr {$y - 0.8}] [expr {[strip_x [expr {$j + 1}]] + 0.125}] [expr {$y + 0.8}]
}
rect metal1 [expr {[strip_x 0] - 0.125}] [expr {$ty + 51.0}] [expr {[strip_x 0] + 0.125}] 125.5
via via1 metal1 metal2 [strip_x 0] $vdd_y
rect metal1 [expr {[strip_x 4] - 0.125}] 6.5 [expr {[strip_x 4] + 0.125}] [expr {$ty - 51.0}]
via via1 metal1 metal2 [strip_x 4] 6.5

# Trigger capacitor
# Bottom plate (metal3) down to VSS; top plate (metal4) left to the trigger node, away from
# the bottom plate's metal4 strip on the right.
set mx 80.0
set my 25.0
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 32 l 32]
place $cell $mx $my
rect metal3 75.0 -4.5 85.0 [expr {$my - 15.0}]
via_bar via2 metal2 metal3 75.5 -4.5 84.5 -2.5
rect metal4 59.7 20.0 [expr {$mx - 15.0}] 22.0
via via3 metal3 metal4 60.0 21.0
rect metal3 59.7 19.3 60.3 21.3
via via2 metal2 metal3 60.0 19.6
rect metal2 [expr {[strip_x 4] - 0.3}] 6.2 60.3 6.8
rect metal2 59.7 6.2 60.3 19.9

# Inverter chain
# Each stage: pMOS above, nMOS below, input on an m1 strap between the gate rows, output on
# an m2 strap between the drain plates.
set input_x 60.0
set input_y 19.6
foreach {stage x p_w p_nf n_w n_l n_nf n_y} {
        1 68.0 5 2 2 0.5 2 55.0
        2 76.0 15 4 4 1 2 55.0
        3 92.0 30 20 25 0.5 4 60.0} {
    set p_y 100.0
    lassign [mos pfet $p_w 0.5 $p_nf $x $p_y 0] px0 px1 p_top p_bottom
    lassign [mos nfet $n_w $n_l $n_nf $x $n_y 1] nx0 nx1 n_top n_bottom

    # input strap
    rect metal1 [expr {$x - 0.9}] [expr {$n_top}] [expr {$x - 0.3}] [expr {$p_bottom}]
    set in_y [expr {($n_top + $p_bottom) / 2.0}]
    via via1 metal1 metal2 [expr {$x - 0.6}] $in_y
    if {$stage == 1} {
        rect metal2 [expr {$input_x - 0.3}] $input_y [expr {$input_x + 0.3}] [expr {$in_y + 0.3}]
    }
    rect metal2 [expr {$input_x - 0.3}] [expr {$in_y - 0.3}] [expr {$x - 0.6}] [expr {$in_y + 0.3}]

    # output strap
    set out_x [expr {$x + 0.6}]
    rect metal2 [expr {$out_x - 0.3}] [expr {$n_y + 0.2}] [expr {$out_x + 0.3}] [expr {$p_y - 0.2}]
    set input_x $out_x

    # supplies
    rect metal2 [expr {$x - 0.3}] [expr {$p_y + 0.2}] [expr {$x + 0.3}] 125.0
    rect metal2 [expr {$x - 0.3}] -3.0 [expr {$x + 0.3}] [expr {$n_y - 0.2}]
}
set gate_x $input_x
set gate_y [expr {$in_y + 2.0}]

# Rail clamp
# Sixteen 500 um devices as two rows of eight, ten 50 um fingers each. Neighbours in a row
# sit 0.06 um further apart than a shared ring would put them, because their hvntm implants
# would otherwise come 0.02 um too close (hvntm.2); their ring bars then overlap.
set xa 112.0
set ya 10.0
set gate_rows {}
for {set row 0} {$row < 2} {incr row} {
    set cy [expr {$ya + 25.965 + 51.93 * $row}]
    for {set i 0} {$i < 8} {incr i} {
        set cx [expr {$xa + 12.12 + 24.30 * $i}]
        lassign [mos nfet 50 2 10 $cx $cy 1] x0 x1 g_top g_bottom
        if {$i == 0} {set first $x0}
    }
    lappend gate_rows $g_top [expr {$g_bottom - 0.23}]
    rect metal2 $first [expr {$cy + 0.15}] $x1 [expr {$cy + 24.8}]
    rect metal2 $first [expr {$cy - 24.8}] $x1 [expr {$cy - 0.15}]

    # drain band to VDD on the left, source band to VSS on the right
    rect metal2 [expr {$xa - 4.0}] [expr {$cy + 0.15}] $first [expr {$cy + 24.8}]
    rect metal2 $x1 [expr {$cy - 24.8}] [expr {$x1 + 4.0}] [expr {$cy - 0.15}]
}
set xe $x1
rect metal2 [expr {$xa - 4.0}] [expr {$ya + 26.0}] [expr {$xa - 2.0}] 125.0
rect metal2 [expr {$xe + 2.0}] -3.0 [expr {$xe + 4.0}] [expr {$ya + 51.93 + 25.9}]

# gate rows to the inverter output
foreach y $gate_rows {
    rect metal1 [expr {$xa - 1.0}] $y $xe [expr {$y + 0.23}]
}
rect metal1 [expr {$xa - 1.0}] [lindex $gate_rows 1] [expr {$xa - 0.4}] [expr {[lindex $gate_rows 2] + 0.23}]
rect metal2 [expr {$gate_x - 0.3}] [expr {$gate_y - 0.3}] 105.3 [expr {$gate_y + 0.3}]
via via1 metal1 metal2 105.0 $gate_y
rect metal1 104.7 [expr {$gate_y - 0.3}] [expr {$xa - 0.4}] [expr {$gate_y + 0.3}]

# Rails
set right [expr {$xe + 6.0}]
rect metal2 -10.0 [expr {$vss_y - 1.5}] $right [expr {$vss_y + 1.5}]
rect metal2 -10.0 [expr {$vdd_y - 1.5}] $right [expr {$vdd_y + 1.5}]

paint_vias

# Ports
port_label ATB_FORCE metal2 {*}[lrange $force_labels 0 3] 1
port_label ATB_SENSE metal2 {*}[lrange $sense_labels 0 3] 2
port_label FORCE_INT metal2 {*}[lrange $force_labels 4 7] 3
port_label SENSE_INT metal2 {*}[lrange $sense_labels 4 7] 4
port_label VDD metal2 -9.5 [expr {$vdd_y - 0.5}] -8.5 [expr {$vdd_y + 0.5}] 5
port_label VSS metal2 -9.5 [expr {$vss_y - 0.5}] -8.5 [expr {$vss_y + 0.5}] 6

write_cell
quit -noprompt
