# kelvin_mux layout

# Device sizes
# row  type  total w  l  fingers, per channel column and for the tester column; a row runs
# across the block, so every column of one row shares its height. park_source is the source
# park's switch, the chain rows its four series L=20 devices (gates at VDD) down to VSS, and
# clamp and clamp_gate the source and gate clamps that PARK turns on.
set rows {
    sense_p     pfet 48 0.5 6
    force_p     pfet 8  0.5 2
    gate_p      pfet 4  0.5 2
    gate_n      nfet 4  0.5 2
    force_n     nfet 2  1   2
    sense_n     nfet 4  0.5 2
    park_gate   nfet 1  0.5 2
    park_source nfet 0.42 1 1
    chain_a     nfet 0.42 20 1
    chain_b     nfet 0.42 20 1
    chain_c     nfet 0.42 20 1
    chain_d     nfet 0.42 20 1
    clamp       nfet 4  1  2
    clamp_gate  nfet 1  1  2
}
set channel4 {
    gate_p      pfet 24 0.5 4
    gate_n      nfet 48 0.5 6
}
set tester {
    sense_p     pfet 48 0.5 6
    force_p     pfet 8  0.5 2
    force_n     nfet 2  1   2
    sense_n     nfet 4  0.5 2
}

source layout/draw.tcl
open_cell kelvin_mux

# Place a g5v0d10v5 switch. Even columns rise in metal2 to a comb above the row (top), odd
# columns fall to a comb below it (bottom); the gates are joined on both gate rows and
# the ring is tied from its right bar to the column's supply line.
proc place_switch {type w l nf cx cy row_half} {
    set finger [expr {double($w) / $nf}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_g5v0d10v5 w $finger l $l nf $nf]
    place $cell $cx $cy
    set pitch [expr {$l + 0.29}]
    set half [expr {$finger / 2.0}]
    set gate_gap [expr {$type eq "nfet" ? 0.16 : 0.205}]
    set x0 [expr {$cx - $nf / 2.0 * $pitch}]
    set x1 [expr {$cx + $nf / 2.0 * $pitch}]

    # join gates
    rect metal1 $x0 [expr {$cy + $half + $gate_gap}] $x1 [expr {$cy + $half + $gate_gap + 0.23}]
    rect metal1 $x0 [expr {$cy - $half - $gate_gap - 0.23}] $x1 [expr {$cy - $half - $gate_gap}]

    # columns to the combs
    set reach [expr {$half > 0.4 ? $half - 0.2 : 0.13}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        via_bar via1 metal1 metal2 [expr {$x - 0.13}] [expr {$cy - $reach}] [expr {$x + 0.13}] [expr {$cy + $reach}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.19}] $cy [expr {$x + 0.19}] [expr {$cy + $row_half + 2.2}]
        } else {
            rect metal2 [expr {$x - 0.19}] [expr {$cy - $row_half - 2.2}] [expr {$x + 0.19}] $cy
        }
    }
    set left [expr {min($cx - 3.4, $x0 - 0.2)}]
    set right [expr {max($cx + 3.4, $x1 + 0.2)}]
    rect metal2 $left [expr {$cy + $row_half + 1.5}] $right [expr {$cy + $row_half + 2.2}]
    rect metal2 $left [expr {$cy - $row_half - 2.2}] $right [expr {$cy - $row_half - 1.5}]

    # tie ring to the supply line
    set bar [expr {$x1 + 0.67}]
    rect viali [expr {$bar - 0.085}] [expr {$cy - $reach}] [expr {$bar + 0.085}] [expr {$cy + $reach}]
    rect metal1 [expr {$bar - 0.15}] [expr {$cy - $reach - 0.06}] [expr {$bar + 0.15}] [expr {$cy + $reach + 0.06}]
    rect metal1 [expr {$bar - 0.15}] [expr {$cy - 0.2}] [expr {$cx + $::supply_x + 0.3}] [expr {$cy + 0.2}]
    return [list $x0 [expr {$cy + $half + $gate_gap}] [expr {$cy - $half - $gate_gap - 0.23}]]
}

# Column tables
set tables {}
for {set k 1} {$k <= 5} {incr k} {
    if {$k == 5} {
        lappend tables $tester
        continue
    }
    set table {}
    foreach {name type w l nf} $rows {
        set size [list $type $w $l $nf]
        if {$k == 4} {
            foreach {other otype ow ol onf} $channel4 {
                if {$other eq $name} {set size [list $otype $ow $ol $onf]}
            }
        }
        lappend table $name {*}$size
    }
    lappend tables $table
}

# Row heights
set half {}
set finger_half {}
foreach {name type w l nf} $rows {
    set size 0.0
    set column_halves {}
    foreach table $tables {
        set own 0.0
        foreach {other otype ow ol onf} $table {
            if {$other eq $name} {set own [expr {double($ow) / $onf / 2.0}]}
        }
        lappend column_halves $own
        set size [expr {max($size, $own)}]
    }
    dict set half $name $size
    dict set finger_half $name $column_halves
}
set y 0.0
set previous ""
set row_y {}
foreach {name type w l nf} $rows {
    if {$previous ne ""} {
        set y [expr {$y - [dict get $half $previous] - [dict get $half $name] - 5.4}]
    }
    dict set row_y $name $y
    set previous $name
}
proc top_comb {name} {
    return [expr {[dict get $::row_y $name] + [dict get $::half $name] + 1.85}]
}
proc bottom_comb {name} {
    return [expr {[dict get $::row_y $name] - [dict get $::half $name] - 1.85}]
}
set y_top [expr {[top_comb sense_p] + 2.0}]
set y_bottom [expr {[bottom_comb clamp_gate] - 2.0}]

# Channel columns
# Each channel's F, K and G leave on their own metal4 lines at -2.5, 0 and +2.5 um from the
# column's centre; the buses run in metal3 along each row's top comb. The supply line for the
# rings runs right of the column, and VDD for the chain's gates on its left.
set pitch_x 25.0
set supply_x 11.8
set chain_vdd_x -11.6
set first_x 20.0
set channel_lines {
    K -2.5 {sense_p bottom sense_n bottom}
    F 0.0  {force_p bottom force_n bottom park_source top clamp top}
    G 2.5  {gate_p bottom gate_n bottom park_gate bottom clamp_gate top}
}
set tester_lines {
    SENSE_INT -2.5 {sense_p bottom sense_n bottom}
    FORCE_INT 0.0  {force_p bottom force_n bottom}
}
proc comb {name side} {
    return [expr {$side eq "top" ? [top_comb $name] : [bottom_comb $name]}]
}

set labels {}
for {set k 1} {$k <= 5} {incr k} {
    set cx [expr {$first_x + $pitch_x * ($k - 1)}]
    set table [lindex $tables [expr {$k - 1}]]
    set gate_rows {}
    foreach {name type w l nf} $table {
        dict set gate_rows $name [place_switch $type $w $l $nf $cx [dict get $row_y $name] [dict get $half $name]]
    }

    # supply lines
    set x1 [expr {$cx + $supply_x - 0.3}]
    set x2 [expr {$cx + $supply_x + 0.3}]
    rect metal1 $x1 [expr {[dict get $row_y gate_p] - 0.2}] $x2 [expr {$y_top + 1.0}]
    rect metal1 $x1 [expr {$y_bottom - 1.0}] $x2 [expr {[dict get $row_y gate_n] + 0.2}]
    if {$k == 5} {
        rect metal1 $x1 [expr {$y_bottom - 1.0}] $x2 [expr {[dict get $row_y force_n] + 0.2}]
    }

    # control straps between paired rows
    foreach {upper lower} {sense_p force_p force_n sense_n} {
        set y1 [expr {[dict get $row_y $lower] + [lindex [dict get $finger_half $lower] [expr {$k - 1}]] + 0.16}]
        set y2 [expr {[dict get $row_y $upper] - [lindex [dict get $finger_half $upper] [expr {$k - 1}]] - 0.16}]
        rect metal1 [expr {$cx - 0.7}] $y1 [expr {$cx - 0.2}] $y2
    }
    if {$k == 5} {
        set controls {TTB sense_p TT force_n}
        set lines $tester_lines
    } else {
        set controls [list FSB$k sense_p FS$k force_n G${k}ONB gate_p G${k}ON gate_n ZG$k park_gate ZS$k park_source]
        set lines [string map [list "K " "K$k " "F " "F$k " "G " "G$k "] $channel_lines]
    }
    foreach {port name} $controls {
        set y [expr {[dict get $row_y $name] + [lindex [dict get $finger_half $name] [expr {$k - 1}]] + 0.25}]
        dict set labels $port [list metal1 [expr {$cx - 0.6}] $y [expr {$cx - 0.3}] [expr {$y + 0.1}]]
    }

    # channel lines in metal4
    foreach {port offset ends} $lines {
        set x [expr {$cx + $offset}]
        set ys {}
        foreach {name side} $ends {
            set y [comb $name $side]
            lappend ys $y
            via via2 metal2 metal3 $x $y
            via via3 metal3 metal4 $x $y
        }
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal4 [expr {$x - 0.3}] [expr {$low - 0.3}] [expr {$x + 0.3}] [expr {$high + 0.3}]
        dict set labels $port [list metal4 [expr {$x - 0.2}] [expr {$low + 1.0}] [expr {$x + 0.2}] [expr {$low + 1.5}]]
    }
    if {$k == 5} continue

    # source park chain
    foreach {upper lower} {park_source chain_a chain_a chain_b chain_b chain_c chain_c chain_d} {
        rect metal2 [expr {$cx - 3.4}] [comb $lower top] [expr {$cx + 3.4}] [comb $upper bottom]
    }
    set x [expr {$cx + $chain_vdd_x}]
    rect metal1 [expr {$x - 0.3}] [expr {[lindex [dict get $gate_rows chain_d] 2] - 0.1}] [expr {$x + 0.3}] [expr {$y_top + 1.0}]
    foreach name {chain_a chain_b chain_c chain_d} {
        lassign [dict get $gate_rows $name] x0 gate_top gate_bottom
        foreach y [list $gate_top $gate_bottom] {
            rect metal1 [expr {$x - 0.3}] $y $x0 [expr {$y + 0.23}]
        }
    }

    # source clamp gate to the PARK line in metal3
    lassign [dict get $gate_rows clamp] x0 gate_top gate_bottom
    set park_x [expr {$cx - 5.0}]
    set park_y [expr {$gate_top + 0.115}]
    rect metal1 [expr {$park_x - 0.3}] $gate_top $x0 [expr {$gate_top + 0.23}]
    via via1 metal1 metal2 $park_x $park_y
    via via2 metal2 metal3 $park_x $park_y

    # gate clamp's gate up to the same PARK via
    lassign [dict get $gate_rows clamp_gate] x0 clamp_gate_top
    rect metal1 [expr {$park_x - 0.3}] $clamp_gate_top $x0 [expr {$clamp_gate_top + 0.23}]
    rect metal1 [expr {$park_x - 0.3}] $clamp_gate_top [expr {$park_x + 0.3}] [expr {$gate_top + 0.23}]

    # parks to VSS
    foreach {name side} {park_gate top chain_d bottom clamp bottom clamp_gate bottom} {
        set y [comb $name $side]
        rect metal2 [expr {$cx + 3.4}] [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
        via via1 metal1 metal2 [expr {$cx + $supply_x}] $y
    }
}
set x_right [expr {$first_x + $pitch_x * 4 + $supply_x + 1.0}]
set park_start [expr {$first_x - 5.3}]
rect metal3 $park_start [expr {$park_y - 0.3}] [expr {$first_x + $pitch_x * 3 - 4.7}] [expr {$park_y + 0.3}]
dict set labels PARK [list metal3 [expr {$park_start + 0.1}] [expr {$park_y - 0.2}] [expr {$park_start + 0.5}] [expr {$park_y + 0.2}]]

# Buses
# Each bus's two rows meet on a metal4 line at the left edge, nested so that none crosses.
set x_left [expr {$first_x + $chain_vdd_x - 1.0}]
foreach {bus upper lower reach} {GATE gate_p gate_n 1.0 FORCE force_p force_n 3.0 SENSE sense_p sense_n 5.0} {
    set x [expr {$x_left - $reach}]
    foreach name [list $upper $lower] {
        set y [top_comb $name]
        set end [expr {$first_x + $pitch_x * ($bus eq "GATE" ? 3 : 4) + 3.4}]
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.35}] $end [expr {$y + 0.35}]
        for {set k 1} {$k <= 5} {incr k} {
            if {$k == 5 && $bus eq "GATE"} continue
            via via2 metal2 metal3 [expr {$first_x + $pitch_x * ($k - 1)}] $y
        }
        via via3 metal3 metal4 $x $y
    }
    rect metal4 [expr {$x - 0.3}] [expr {[top_comb $lower] - 0.3}] [expr {$x + 0.3}] [expr {[top_comb $upper] + 0.3}]
    dict set labels $bus [list metal4 [expr {$x - 0.2}] [expr {[top_comb $lower] + 1.0}] [expr {$x + 0.2}] [expr {[top_comb $lower] + 1.5}]]
}

# Rails
rect metal1 [expr {$x_left - 6.0}] [expr {$y_top + 0.2}] $x_right [expr {$y_top + 1.0}]
rect metal1 [expr {$x_left - 6.0}] [expr {$y_bottom - 1.0}] $x_right [expr {$y_bottom - 0.2}]
dict set labels VDD [list metal1 [expr {$x_left - 5.8}] [expr {$y_top + 0.4}] [expr {$x_left - 5.2}] [expr {$y_top + 0.8}]]
dict set labels VSS [list metal1 [expr {$x_left - 5.8}] [expr {$y_bottom - 0.8}] [expr {$x_left - 5.2}] [expr {$y_bottom - 0.4}]]

paint_vias

# Ports in the schematic's order
set netlist [open cells/kelvin_mux.spice]
set text [string map {"\n+" " "} [read $netlist]]
close $netlist
regexp -line {^\.subckt\s+kelvin_mux\s+(.*)$} $text -> ports
set index 1
foreach port $ports {
    if {![dict exists $labels $port]} {
        error "kelvin_mux: port $port of the schematic is not drawn"
    }
    lassign [dict get $labels $port] layer x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $port c $layer
    port make $index
    incr index
}

write_cell
quit -noprompt
