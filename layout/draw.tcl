# Painting helpers for the core layouts

# Open an empty top cell, removing the last run's output first, because load reads a stale
# .mag and paints over it.
proc open_cell {name} {
    set ::top $name
    set ::vias {}
    file mkdir build/layout
    file delete -force build/layout/$name.mag build/layout/$name.gds
    load $name
    cellname delete (UNNAMED)
    snap internal
}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Keep vias to the end: metal painted later over a via erases its cut.
proc via {cut below above x y} {
    lappend ::vias $cut $below $above [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}] 0.13
}

proc via_bar {cut below above x1 y1 x2 y2} {
    lappend ::vias $cut $below $above $x1 $y1 $x2 $y2 0.06
}

proc paint_vias {} {
    foreach {cut below above x1 y1 x2 y2 margin} $::vias {
        foreach layer [list $below $above] {
            rect $layer [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]
        }
        rect $cut $x1 $y1 $x2 $y2
    }
}

proc place {cell x y {orient 0}} {
    load $::top
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Draw a tap ring of 0.6 um bars round a box, with li and contacts on every bar and metal1
# on the named sides only (left, bottom, right, top), so that a wire of another net may
# cross the others in metal1.
proc tap_ring {diff contact left bottom right top {metal_sides {left bottom right top}}} {
    set bars [dict create \
        bottom [list $left $bottom $right [expr {$bottom + 0.6}]] \
        top [list $left [expr {$top - 0.6}] $right $top] \
        left [list $left $bottom [expr {$left + 0.6}] $top] \
        right [list [expr {$right - 0.6}] $bottom $right $top]]
    dict for {side bar} $bars {
        lassign $bar x1 y1 x2 y2
        rect $diff $x1 $y1 $x2 $y2
        rect locali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        if {$side in $metal_sides} {
            rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }

    # contacts along each bar, clear of the corners
    foreach {x1 y1 x2 y2 side} [list \
            [expr {$left + 0.6}] $bottom [expr {$right - 0.6}] [expr {$bottom + 0.6}] bottom \
            [expr {$left + 0.6}] [expr {$top - 0.6}] [expr {$right - 0.6}] $top top \
            $left [expr {$bottom + 0.6}] [expr {$left + 0.6}] [expr {$top - 0.6}] left \
            [expr {$right - 0.6}] [expr {$bottom + 0.6}] $right [expr {$top - 0.6}] right] {
        if {$x2 - $x1 > $y2 - $y1} {
            set cy [expr {($y1 + $y2) / 2.0}]
            set cut [list [expr {$x1 + 0.2}] [expr {$cy - 0.085}] [expr {$x2 - 0.2}] [expr {$cy + 0.085}]]
        } else {
            set cx [expr {($x1 + $x2) / 2.0}]
            set cut [list [expr {$cx - 0.085}] [expr {$y1 + 0.2}] [expr {$cx + 0.085}] [expr {$y2 - 0.2}]]
        }
        rect $contact {*}$cut
        if {$side in $metal_sides} {
            rect viali {*}$cut
        }
    }
}

proc write_cell {} {
    select top cell
    puts "$::top: [box values]"
    gds write build/layout/$::top.gds
}
