# =============================================================================
# fit.tcl  model parameters from the block simulations
# =============================================================================

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable kelvin    273.15
}

proc fit::fail {message} {
    error "fit: $message"
}

proc fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    variable kelvin
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
# A record is a line "TAG TEMP VALUE..." in an ngspice log. The result is a
# dict from temperature to the list of values. Other lines are skipped, but
# a record with the wrong count or a non-number fails, as does a repeated
# temperature or a log with fewer than three records. An ngspice echo whose
# variable is missing prints the tag with the values short, so it fails.

proc fit::records {text tag count} {
    set result [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} continue
        set values [lrange $words 1 end]
        if {[llength $values] != $count + 1} {
            fail "record '$line' has [expr {max(0, [llength $values] - 1)}] values, not $count"
        }
        foreach value $values {
            if {![string is double -strict $value]} {fail "record '$line' is garbled"}
        }
        set temp [expr {double([lindex $values 0])}]
        if {[dict exists $result $temp]} {fail "temperature $temp appears twice under $tag"}
        dict set result $temp [lrange $values 1 end]
    }
    if {[dict size $result] < 3} {fail "[dict size $result] $tag records, at least 3 are needed"}
    return $result
}

# -----------------------------------------------------------------------------
# Least squares
# -----------------------------------------------------------------------------
# Rows of basis values against targets, solved through the normal equations
# by Gauss-Jordan elimination with partial pivoting.

proc fit::least_squares {rows targets} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size} {fail "[llength $rows] points for $size unknowns"}
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach basis $rows {set sum [expr {$sum + [lindex $basis $i] * [lindex $basis $j]}]}
            lappend row $sum
        }
        set sum 0.0
        foreach basis $rows target $targets {set sum [expr {$sum + [lindex $basis $i] * $target}]}
        lappend row $sum
        lappend matrix $row
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i $col} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} {set pivot $i}
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {fail "the fit is singular"}
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set lead [lindex $matrix $col $col]
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $col} continue
            set factor [expr {[lindex $matrix $i $col] / $lead}]
            for {set j $col} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $col $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# Straight line against temperature from tnom: {value_at_tnom slope}
proc fit::line {points tnom {column 0}} {
    set rows {}
    set targets {}
    dict for {temp values} $points {
        lappend rows [list 1.0 [expr {$temp - $tnom}]]
        lappend targets [lindex $values $column]
    }
    return [least_squares $rows $targets]
}

# -----------------------------------------------------------------------------
# PNP branches
# -----------------------------------------------------------------------------
# Each pnp record holds VEB of Q1 at three emitter currents and VEB of the
# eight Q2 units at the middle one. The emission coefficient comes from the
# slope between the outer currents. The saturation current follows
#   IS(T) = is0 (T/Tnom)^(xti/nf) exp(eg / (nf VT) (T/Tnom - 1)),
# which is linear in ln is0, xti/nf and eg/nf. area2 is the mean ratio of
# the two saturation currents.

proc fit::pnp {points currents tnom} {
    variable kelvin
    lassign $currents low mid high
    if {!($low > 0 && $mid > $low && $high > $mid)} {fail "currents $currents must rise from above zero"}

    set slopes {}
    dict for {temp values} $points {
        lassign $values veb_low veb_mid veb_high
        lappend slopes [expr {($veb_high - $veb_low) / ([thermal_voltage $temp] * log($high / $low))}]
    }
    set nf [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    if {$nf < 0.8 || $nf > 1.5} {fail "emission coefficient $nf is not that of a working PNP"}

    set rows {}
    set targets {}
    set ratios {}
    dict for {temp values} $points {
        lassign $values veb_low veb_mid veb_high veb_q2
        set vt    [thermal_voltage $temp]
        set ratio [expr {($temp + $kelvin) / ($tnom + $kelvin)}]
        set is1   [expr {$mid / exp($veb_mid / ($nf * $vt))}]
        set is2   [expr {$mid / exp($veb_q2 / ($nf * $vt))}]
        lappend rows [list 1.0 [expr {log($ratio)}] [expr {($ratio - 1) / $vt}]]
        lappend targets [expr {log($is1)}]
        lappend ratios [expr {$is2 / $is1}]
    }
    lassign [least_squares $rows $targets] log_is0 xti_nf eg_nf
    set area2 [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    return [dict create is0 [expr {exp($log_is0)}] xti [expr {$xti_nf * $nf}] \
                eg [expr {$eg_nf * $nf}] nf $nf area2 $area2]
}

# -----------------------------------------------------------------------------
# Resistors
# -----------------------------------------------------------------------------
# Each resistor record holds a core unit at two common modes, a filter unit
# and the filter with its bypass on. The unit is
#   R = runit (1 + tc1 dt + tc2 dt^2) (1 + vcr V),
# with V the mean node voltage and dt from tnomr.

proc fit::resistors {points common_low common_high tnomr} {
    set rows {}
    set targets {}
    set coefficients {}
    set filter_units {}
    set bypass {}
    dict for {temp values} $points {
        lassign $values r_low r_high r_filter r_fast
        foreach value $values {if {$value <= 0} {fail "resistance $value at $temp C"}}
        set quotient [expr {$r_high / $r_low}]
        set vcr [expr {($quotient - 1) / ($common_high - $common_low * $quotient)}]
        lappend coefficients $vcr
        set dt [expr {$temp - $tnomr}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}]]
        lappend targets [expr {$r_low / (1 + $vcr * $common_low)}]
        lappend filter_units $r_filter
        lappend bypass $r_fast
    }
    lassign [least_squares $rows $targets] runit slope curve
    set count [llength $coefficients]
    return [dict create runit $runit tc1 [expr {$slope / $runit}] tc2 [expr {$curve / $runit}] \
                vcr [expr {[tcl::mathop::+ {*}$coefficients] / $count}] \
                filter_unit [expr {[tcl::mathop::+ {*}$filter_units] / $count}] \
                bypass [expr {[tcl::mathop::+ {*}$bypass] / $count}]]
}

# -----------------------------------------------------------------------------
# Amplifier and supply
# -----------------------------------------------------------------------------
# Each loop record holds VO, VA - VB, the active current in uA and the
# power-down current in nA. VA - VB less VO / gain is the input offset, so
# that the model's own finite gain is not counted twice. The offset and the
# active current are lines in temperature. The power-down current is
# leakage, so its logarithm is.

proc fit::loop {points tnom gain} {
    set offsets [dict create]
    dict for {temp values} $points {
        lassign $values vo difference
        dict set offsets $temp [list [expr {$difference - $vo / $gain}]]
    }
    lassign [line $offsets $tnom] vos0 vos1
    lassign [line $points $tnom 2] active0 active1
    set logs [dict create]
    dict for {temp values} $points {
        set leakage [lindex $values 3]
        if {$leakage <= 0} {fail "power-down current $leakage nA at $temp C"}
        dict set logs $temp [list [expr {log($leakage)}]]
    }
    lassign [line $logs $tnom] log_pd0 pd_slope
    return [dict create vos0 $vos0 vos1 $vos1 \
                iact0 [expr {1e-6 * $active0}] iact1 [expr {1e-6 * $active1}] \
                ipd0 [expr {1e-9 * exp($log_pd0)}] ipdt $pd_slope]
}

# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------
# Largest difference in mV between two sets of points at the same
# temperatures. A temperature missing from either set fails.

proc fit::largest_difference_mv {model transistors} {
    if {[lsort -real [dict keys $model]] ne [lsort -real [dict keys $transistors]]} {
        fail "temperatures differ: [dict keys $model] against [dict keys $transistors]"
    }
    set largest -1.0
    dict for {temp values} $model {
        set difference [expr {1e3 * abs([lindex $values 0] - [lindex [dict get $transistors $temp] 0])}]
        if {$difference > $largest} {set largest $difference}
    }
    return $largest
}
