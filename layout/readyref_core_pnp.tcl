# =============================================================================
# readyref_core_pnp.tcl  PNP array of the readyref core
# =============================================================================

namespace eval pnp {
    variable cell      readyref_core_pnp
    variable device    sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40

    # The kit cell is 6.70 um square but steps at 6.44 um, so neighbouring
    # collector rings abut and the n-wells sit exactly 1.27 um apart.
    variable unit      6.70
    variable pitch     6.44
    variable count     5
    variable origin    1.625  ;# array corner, inside the guard ring
    variable ring      0.80   ;# guard ring width

    # The GDS writer grows p+ select 0.125 um past the guard ring tap, so the
    # ring is inset by that much to keep the true extent at (0, 0).
    variable implant   0.125

    # Kit cell offsets
    variable centre    3.35
    variable base_hole 1.305  ;# inner edge of the base ring li
    variable seam      0.13   ;# where neighbouring collector rings meet

    # Wire sizes
    variable bus       1.20   ;# VE2 ring and VA riser
    variable pad       2.40   ;# emitter via pad
    variable pin       1.20

    variable size [expr {2 * $origin + ($count - 1) * $pitch + $unit}]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

proc pnp::coord {value} {
    return [format %.3fum $value]
}

proc pnp::select_box {x1 y1 x2 y2} {
    box [coord $x1] [coord $y1] [coord $x2] [coord $y2]
}

proc pnp::rect {layer x1 y1 x2 y2} {
    select_box $x1 $y1 $x2 $y2
    paint $layer
}

proc pnp::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

proc pnp::centre_of {index} {
    variable origin
    variable pitch
    variable centre
    return [expr {$origin + $index * $pitch + $centre}]
}

proc pnp::shrink {rectangle amount} {
    lassign $rectangle x1 y1 x2 y2
    return [list [expr {$x1 + $amount}] [expr {$y1 + $amount}] \
                 [expr {$x2 - $amount}] [expr {$y2 - $amount}]]
}

proc pnp::around {x y half} {
    return [list [expr {$x - $half}] [expr {$y - $half}] \
                 [expr {$x + $half}] [expr {$y + $half}]]
}

# Q1 in the middle, Q2 on the ring of eight, dummies outside
proc pnp::role {column row} {
    if {$column == 2 && $row == 2} {return VA}
    if {$column >= 1 && $column <= 3 && $row >= 1 && $row <= 3} {return VE2}
    return VSS
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

proc pnp::draw {} {
    variable cell
    variable device
    variable pitch
    variable count
    variable origin
    variable ring
    variable size
    variable centre
    variable base_hole
    variable bus
    variable pad
    variable pin
    variable implant
    variable seam

    load $cell

    # Devices
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {$origin + $column * $pitch}]
            set y [expr {$origin + $row * $pitch}]
            select_box $x $y $x $y
            magic::gencell $device pnp_${column}_${row}
        }
    }

    # Guard ring
    set outer  $implant
    set far    [expr {$size - $implant}]
    set inner  [expr {$far - $ring}]
    set bottom [expr {$outer + $ring}]
    set bars [list \
        [list $outer $outer  $far    $bottom] \
        [list $outer $inner  $far    $far] \
        [list $outer $outer  $bottom $far] \
        [list $inner $outer  $far    $far]]
    set cut [expr {($ring - 0.34) / 2}]
    foreach bar $bars {
        rect psubdiff     {*}$bar
        rect metal1       {*}$bar
        rect psubdiffcont {*}[shrink $bar $cut]
        rect mcon         {*}[shrink $bar $cut]
    }

    # Base, collector and dummy ties
    # One li sheet joins every collector ring, base ring and dummy emitter to
    # the guard ring. It is cut back to the base ring's inner edge over the
    # nine active emitters only.
    rect locali $outer $outer $far $far
    set hole [expr {$centre - $base_hole}]
    for {set row 0} {$row < $count} {incr row} {
        for {set column 0} {$column < $count} {incr column} {
            if {[role $column $row] eq "VSS"} continue
            select_box {*}[around [centre_of $column] [centre_of $row] $hole]
            erase locali
        }
    }

    # VE2 ring
    # The ring passes through all eight Q2 centres, so every Q2 meets it with
    # the same via pad and no stub.
    set low  [centre_of 1]
    set high [centre_of 3]
    set half [expr {$bus / 2}]
    set start [expr {$low - $half}]
    set end   [expr {$high + $half}]
    rect metal2 $start                 $start                 $end                   [expr {$low + $half}]
    rect metal2 $start                 [expr {$high - $half}] $end                   $end
    rect metal2 $start                 $start                 [expr {$low + $half}]  $end
    rect metal2 [expr {$high - $half}] $start                 $end                   $end

    # Emitter pads
    for {set row 1} {$row <= 3} {incr row} {
        for {set column 1} {$column <= 3} {incr column} {
            set x [centre_of $column]
            set y [centre_of $row]
            square metal2 $x $y [expr {$pad / 2}]
            square via1   $x $y [expr {$pad / 2 - 0.2}]
        }
    }

    # VE2 exit
    # It climbs the seam between the left and middle columns, clear of the
    # Q2 pads, while VA keeps the middle column.
    set ve2_x   [expr {$origin + 2 * $pitch + $seam}]
    set ve2_pin [list [expr {$ve2_x - $pin / 2}] $high [expr {$ve2_x + $pin / 2}] $size]
    rect metal2 {*}$ve2_pin

    # VA riser on met3
    set middle [centre_of 2]
    set va_top [expr {$inner - 0.6}]
    set va_pin [list [expr {$middle - $pin / 2}] [expr {$va_top - $half}] \
                     [expr {$middle + $pin / 2}] $size]
    square via2 $middle $middle [expr {$half - 0.2}]
    rect metal3 [expr {$middle - $half}] [expr {$middle - $half}] \
                [expr {$middle + $half}] [expr {$va_top + $half}]
    rect metal2 {*}$va_pin
    square via2 $middle $va_top [expr {$half - 0.2}]

    # VSS pins on the top bar
    set vss_pins [list \
        [list 1.0 $inner 3.0 $size] \
        [list [expr {$size - 3.0}] $inner [expr {$size - 1.0}] $size]]
    foreach rectangle $vss_pins {
        lassign $rectangle x1 y1 x2 y2
        rect metal2 {*}$rectangle
        rect via1   {*}[shrink [list $x1 $y1 $x2 $far] 0.2]
    }

    # Labels and ports
    set pins [dict create VA [list $va_pin] VE2 [list $ve2_pin] VSS $vss_pins]
    set index 1
    dict for {net rectangles} $pins {
        foreach rectangle $rectangles {
            select_box {*}$rectangle
            label $net c metal2
            port make $index
            incr index
        }
    }

    # Extent for the top script
    dict set ::bbox $cell [lmap value [list 0 0 $size $size] {format %.3f $value}]
    dict for {net rectangles} $pins {
        set rounded {}
        foreach rectangle $rectangles {
            lappend rounded [lmap value $rectangle {format %.3f $value}]
        }
        dict set ::pins $cell $net $rounded
    }
}

pnp::draw
