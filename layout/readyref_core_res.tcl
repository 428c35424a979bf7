# ==============================================================================
# readyref_core_res.tcl  Matched xhigh_po resistor array of readyref_core
# ==============================================================================

namespace eval ::res {

    # ==========================================================================
    # Grid
    # ==========================================================================

    # Units are placed one full extent apart, each in its own guard ring, so
    # that no two generated cells overlap and each keeps its own implants.
    variable pitch_x    7.39
    variable pitch_y    31.62
    variable fixed_x    3.43        ;# half the generator's fixed box
    variable fixed_y    15.545
    variable rows       5
    variable columns    27          ;# active columns, dummies are added at both ends
    variable origin_x   5.4         ;# left edge of the first dummy
    variable origin_y   0.0         ;# set after the channel is sized

    # Head metal of one unit, relative to its centre
    variable head_half  2.845
    variable head_inner 12.875
    variable head_outer 14.920
    variable contact_outer 14.980
    variable ring_inner 15.460

    # Channel routing
    variable stub_width  1.2
    variable track_width 1.0
    variable track_pitch 2.0
    variable track_base  2.0
    variable via_size    0.8
    variable side_outer  0.0        ;# left descent for VE2
    variable side_inner  2.0        ;# left descent for VRAW
    variable side_width  1.2

    # ==========================================================================
    # Floorplan
    # ==========================================================================

    # Active columns 0-9 hold the divider, R3 in the pairs {2 3} {6 7} and
    # R4 with R5 in {0 1} {4 5} {8 9}, so that both sit on column 4.5.
    # Columns 10-26 hold R2A (A) and R2B (B), alternating in column pairs
    # mirrored about column 18, where R1 takes rows 1-4 over a dummy.
    variable top_pairs {{0 1} {2 3} {4 5} {6 7} {8 9} {10 11} {12 13} {14 15}
                        {16 17} {19 20} {21 22} {23 24} {25 26}}
    variable bottom_pairs  {{6 7} {7 8} {14 15} {16 17}}
    variable inner_dummies {{18 0}}

    # R3, R2B and R2A each end in two parallel units in row 0 of one column
    # pair, named by its left column.  That column's string starts at row 1,
    # so its lower end comes down the column's left edge to the channel.
    variable parallel_pairs {6 14 16}

    # Bottom channel nets: head stubs (active columns), risers (left columns
    # of parallel pairs), pins (boundaries) and side descents
    variable channel_nets {
        A1   {columns {23 20}}
        A2   {columns {19 12}}
        A3   {columns {13} risers {16}}
        B1   {columns {25 22}}
        B2   {columns {21 11}}
        B3   {columns {10} risers {14}}
        R3   {columns {3} risers {6}}
        R4_1 {columns {9 5}}
        R4_2 {columns {4 0}}
        VFB  {columns {2 24 26} pins {8}}
        VA   {columns {17} pins {4 27}}
        VB   {columns {15} side right}
        VRAW {columns {7} side left}
    }

    # ==========================================================================
    # Helpers
    # ==========================================================================

    proc paint_box {layer x1 y1 x2 y2} {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    # Physical column 0 and columns+1 are dummies
    proc centre_x {active} {
        variable origin_x
        variable pitch_x
        return [expr {$origin_x + ($active + 1.5) * $pitch_x}]
    }

    proc centre_y {row} {
        variable origin_y
        variable pitch_y
        return [expr {$origin_y + ($row + 0.5) * $pitch_y}]
    }

    proc boundary_x {index} {
        variable origin_x
        variable pitch_x
        return [expr {$origin_x + $index * $pitch_x}]
    }

    # Gap between rows: index 0 is the bottom edge, index rows the top edge
    proc gap_y {index} {
        variable origin_y
        variable pitch_y
        return [expr {$origin_y + $index * $pitch_y}]
    }

    # Head rectangle of a unit end (top or bottom)
    proc head {active row end} {
        variable head_half
        variable head_inner
        variable head_outer
        set x [centre_x $active]
        set y [centre_y $row]
        if {$end eq "top"} {
            return [list [expr {$x - $head_half}] [expr {$y + $head_inner}] \
                        [expr {$x + $head_half}] [expr {$y + $head_outer}]]
        }
        return [list [expr {$x - $head_half}] [expr {$y - $head_outer}] \
                    [expr {$x + $head_half}] [expr {$y - $head_inner}]]
    }

    proc unit {name active row} {
        set x [expr {[centre_x $active] - $::res::fixed_x}]
        set y [expr {[centre_y $row] - $::res::fixed_y}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__res_xhigh_po_5p73 $name \
            w 5.73 l 25.8 nx 1
    }

    # Series link across the gap above a unit
    proc vertical_link {active row} {
        variable head_half
        variable head_outer
        set x [centre_x $active]
        set y [centre_y $row]
        set next [expr {$y + $::res::pitch_y}]
        paint_box metal1 [expr {$x - $head_half}] [expr {$y + $head_outer - 0.1}] \
            [expr {$x + $head_half}] [expr {$next - $head_outer + 0.1}]
    }

    # Series link between the heads of two neighbouring units
    proc horizontal_link {active row end} {
        lassign [head $active $row $end] x1 y1 x2 y2
        paint_box metal1 [expr {$x2 - 0.1}] $y1 [expr {$x2 + $::res::pitch_x - 2 * $::res::head_half + 0.1}] $y2
    }

    # Head tied to the guard ring on local interconnect
    proc tie {active row end} {
        variable contact_outer
        variable ring_inner
        set x [centre_x $active]
        set y [centre_y $row]
        if {$end eq "top"} {
            paint_box locali [expr {$x - 0.5}] [expr {$y + $contact_outer - 0.1}] \
                [expr {$x + 0.5}] [expr {$y + $ring_inner + 0.1}]
        } else {
            paint_box locali [expr {$x - 0.5}] [expr {$y - $ring_inner - 0.1}] \
                [expr {$x + 0.5}] [expr {$y - $contact_outer + 0.1}]
        }
    }

    # Via1 in the middle of a head, returning its centre
    proc head_via {active row end} {
        variable via_size
        lassign [head $active $row $end] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        set h [expr {$via_size / 2.0}]
        paint_box via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        return [list $x $y]
    }

    proc via2_at {x y} {
        set h [expr {$::res::via_size / 2.0}]
        paint_box via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        set w [expr {$::res::stub_width / 2.0}]
        paint_box metal2 [expr {$x - $w}] [expr {$y - $w}] [expr {$x + $w}] [expr {$y + $w}]
    }

    proc track_y {index} {
        variable track_base
        variable track_pitch
        return [expr {$track_base + $index * $track_pitch}]
    }

    proc track {index x1 x2} {
        set y [track_y $index]
        set h [expr {$::res::track_width / 2.0}]
        set w [expr {$::res::stub_width / 2.0}]
        paint_box metal3 [expr {$x1 - $w}] [expr {$y - $h}] [expr {$x2 + $w}] [expr {$y + $h}]
    }

    # Left-edge track assignment, so that no two nets share a track span
    proc assign_tracks {spans} {
        set order [lsort -real -index 1 $spans]
        set ends {}
        set result {}
        foreach span $order {
            lassign $span net left right
            set index 0
            while {$index < [llength $ends] && [lindex $ends $index] > $left - 2.0} {
                incr index
            }
            if {$index == [llength $ends]} {
                lappend ends $right
            } else {
                lset ends $index $right
            }
            dict set result $net $index
        }
        return $result
    }

    # Descent on the left (VRAW) or right (VB) side of the array
    proc side_x {side} {
        variable columns
        variable side_inner
        variable side_width
        if {$side eq "left"} {
            return [expr {$side_inner + $side_width / 2.0}]
        }
        return [expr {[boundary_x [expr {$columns + 2}]] + 1.4}]
    }

    # Where a channel net meets its track
    proc stub_xs {spec} {
        set xs {}
        if {[dict exists $spec columns]} {
            foreach column [dict get $spec columns] {lappend xs [centre_x $column]}
        }
        if {[dict exists $spec risers]} {
            foreach column [dict get $spec risers] {lappend xs [boundary_x [expr {$column + 1}]]}
        }
        if {[dict exists $spec pins]} {
            foreach index [dict get $spec pins] {lappend xs [boundary_x $index]}
        }
        if {[dict exists $spec side]} {lappend xs [side_x [dict get $spec side]]}
        return $xs
    }

    proc add_pin {net x1 y1 x2 y2} {
        paint_box metal2 $x1 $y1 $x2 $y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c metal2
        port make
        set rects {}
        if {[info exists ::pins] && [dict exists $::pins readyref_core_res $net]} {
            set rects [dict get $::pins readyref_core_res $net]
        }
        lappend rects [list $x1 $y1 $x2 $y2]
        dict set ::pins readyref_core_res $net $rects
    }

    # ==========================================================================
    # Draw
    # ==========================================================================

    proc draw {} {
        variable rows
        variable columns
        variable top_pairs
        variable bottom_pairs
        variable inner_dummies
        variable parallel_pairs
        variable channel_nets
        variable stub_width
        variable side_outer
        variable side_width
        variable origin_y

        load readyref_core_res

        # Track plan
        set spans {}
        foreach {net spec} $channel_nets {
            set xs [stub_xs $spec]
            lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        set tracks [assign_tracks $spans]
        set track_count [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
        set origin_y [expr {[track_y $track_count] + 1.0}]

        # Units
        set dummies 0
        for {set row 0} {$row < $rows} {incr row} {
            for {set active -1} {$active <= $columns} {incr active} {
                unit R_${row}_[expr {$active + 1}] $active $row
                if {$active < 0 || $active == $columns || [list $active $row] in $inner_dummies} {
                    tie $active $row top
                    tie $active $row bottom
                    incr dummies
                }
            }
        }
        set ::res::dummy_count $dummies

        # Column links
        # Riser columns and R1 start at row 1, so their row 0 is not linked up.
        set raised [concat $parallel_pairs [lmap dummy $inner_dummies {lindex $dummy 0}]]
        for {set active 0} {$active < $columns} {incr active} {
            set first [expr {$active in $raised ? 1 : 0}]
            for {set row $first} {$row < $rows - 1} {incr row} {
                vertical_link $active $row
            }
        }

        # Neighbour links
        foreach pair $top_pairs {
            horizontal_link [lindex $pair 0] [expr {$rows - 1}] top
        }
        foreach pair $bottom_pairs {
            horizontal_link [lindex $pair 0] 0 bottom
        }
        foreach left $parallel_pairs {
            horizontal_link $left 0 top
        }

        # Bottom channel
        set w [expr {$stub_width / 2.0}]
        foreach {net spec} $channel_nets {
            set index [dict get $tracks $net]
            set y [track_y $index]
            if {[dict exists $spec columns]} {
                foreach column [dict get $spec columns] {
                    lassign [head_via $column 0 bottom] x hy
                    paint_box metal2 [expr {$x - $w}] $y [expr {$x + $w}] [expr {$hy + $w}]
                    via2_at $x $y
                }
            }
            if {[dict exists $spec risers]} {
                foreach column [dict get $spec risers] {
                    lassign [head_via $column 1 bottom] hx hy
                    set x [boundary_x [expr {$column + 1}]]
                    paint_box metal2 [expr {$x - $w}] [expr {$hy - $w}] [expr {$hx + $w}] [expr {$hy + $w}]
                    paint_box metal2 [expr {$x - $w}] $y [expr {$x + $w}] [expr {$hy + $w}]
                    via2_at $x $y
                }
            }
            if {[dict exists $spec pins]} {
                foreach boundary [dict get $spec pins] {
                    set x [boundary_x $boundary]
                    add_pin $net [expr {$x - 0.6}] 0 [expr {$x + 0.6}] $y
                    via2_at $x $y
                }
            }
            if {[dict exists $spec side]} {
                set x [side_x [dict get $spec side]]
                if {[dict get $spec side] eq "left"} {
                    add_pin $net [expr {$x - $side_width / 2.0}] 0 [expr {$x + $side_width / 2.0}] $y
                }
                via2_at $x $y
            }
            set xs [stub_xs $spec]
            track $index [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }

        # VB escape (R1 bottom end) along the first row gap to the right side
        set gap [gap_y 1]
        set right_side [side_x right]
        lassign [head_via 18 1 bottom] x hy
        paint_box metal2 [expr {$x - 0.6}] [expr {$gap - 0.6}] [expr {$x + 0.6}] [expr {$hy + 0.6}]
        paint_box metal2 [expr {$x - 0.6}] [expr {$gap - 0.6}] [expr {$right_side + 0.6}] [expr {$gap + 0.6}]
        paint_box metal2 [expr {$right_side - 0.6}] 0.0 [expr {$right_side + 0.6}] [expr {$gap + 0.6}]
        add_pin VB [expr {$right_side - 0.6}] 0 [expr {$right_side + 0.6}] 1.2

        # VE2 (R1 top end) over the top of the array to the left side
        set top [expr {[gap_y $rows] + 1.8}]
        lassign [head_via 18 [expr {$rows - 1}] top] x hy
        paint_box metal2 [expr {$x - 0.6}] [expr {$hy - 0.6}] [expr {$x + 0.6}] [expr {$top + 0.6}]
        via2_at $x $top
        via2_at [expr {$side_outer + 0.6}] $top
        paint_box metal3 $side_outer [expr {$top - 0.5}] [expr {$x + 0.6}] [expr {$top + 0.5}]
        paint_box metal2 $side_outer 0.0 [expr {$side_outer + $side_width}] [expr {$top + 0.6}]
        add_pin VE2 $side_outer 0 [expr {$side_outer + $side_width}] 1.2

        # VSS tap on the bottom guard ring
        set x [boundary_x 2]
        set ring [expr {[centre_y 0] - $::res::fixed_y}]
        paint_box locali [expr {$x - 0.5}] [expr {$ring - 0.9}] [expr {$x + 0.5}] [expr {$ring + 0.1}]
        paint_box viali [expr {$x - 0.3}] [expr {$ring - 0.8}] [expr {$x + 0.3}] [expr {$ring - 0.2}]
        paint_box metal1 [expr {$x - 0.6}] [expr {$ring - 0.9}] [expr {$x + 0.6}] [expr {$ring - 0.1}]
        paint_box via1 [expr {$x - 0.3}] [expr {$ring - 0.8}] [expr {$x + 0.3}] [expr {$ring - 0.2}]
        add_pin VSS [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$ring - 0.1}]

        # R5 lower end on the tap
        # The end is joined to the tap in metal1 under the ring, so that R5's
        # current reaches the VSS pin without passing through the rings.
        lassign [head 1 0 bottom] x1 y1 x2 y2
        paint_box metal1 $x1 [expr {$ring - 0.9}] $x2 [expr {$y1 + 0.1}]
        paint_box metal1 [expr {$x - 0.6}] [expr {$ring - 0.9}] [expr {$x1 + 0.1}] [expr {$ring - 0.1}]

        # Extent
        select top cell
        set box [box values]
        select clear
        box 0 0 0 0
        box size 1um 1um
        set scale [expr {1.0 / [lindex [box values] 2]}]
        dict set ::bbox readyref_core_res [lmap v $box {expr {$v * $scale}}]
    }
}

::res::draw
