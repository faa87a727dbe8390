# Waveform measurements for the benches

namespace eval measure {}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict: names -> list of column names, and each name -> its column.
proc measure::read_table {file} {
    if {![file readable $file]} {
        error "measure: $file is missing"
    }
    set handle [open $file]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "measure: $file holds no data"
    }
    set names [lindex $lines 0]
    set width [llength $names]
    if {$width < 2} {
        error "measure: $file has no vector names on its first line"
    }
    set table [dict create names $names]
    foreach name $names { dict set table $name {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "measure: $file line $number has [llength $line] fields, not $width"
        }
        foreach name $names field $line {
            if {![string is double -strict $field]} {
                error "measure: $file line $number: '$field' is not a number"
            }
            dict lappend table $name $field
        }
    }
    return $table
}

# Reads "name = value" lines, as ngspice's print writes them
proc measure::read_scalars {file} {
    if {![file readable $file]} {
        error "measure: $file is missing"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "measure: $file: cannot read '$line'"
        }
        dict set values $name $value
    }
    return $values
}

# A SPICE number with an optional scale suffix (1.5m, 100n, 2meg)
proc measure::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "measure: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

proc measure::scalar {values name} {
    if {![dict exists $values $name]} {
        error "measure: scalar '$name' is missing"
    }
    return [dict get $values $name]
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: vector '$name' is missing (have [dict get $table names])"
    }
    return [dict get $table $name]
}

# Linear interpolation of y at x, within the sampled range
proc measure::value_at {xs ys x} {
    set count [llength $xs]
    if {$count == 0 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "measure: $x lies outside the sampled range"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} { return $y0 }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Time-weighted mean of y over [from, to]
proc measure::mean {xs ys from to} {
    if {$to <= $from} { error "measure: empty window $from to $to" }
    set area 0.0
    set previous_x $from
    set previous_y [value_at $xs $ys $from]
    foreach x $xs y $ys {
        if {$x <= $from} continue
        if {$x >= $to} break
        set area [expr {$area + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        set previous_x $x
        set previous_y $y
    }
    set last [value_at $xs $ys $to]
    set area [expr {$area + 0.5 * ($last + $previous_y) * ($to - $previous_x)}]
    return [expr {$area / ($to - $from)}]
}

# Largest (kind max) or smallest (kind min) sample in [from, to]; returns {x y}
proc measure::extreme {xs ys from to kind} {
    set best ""
    foreach x $xs y $ys {
        if {$x < $from || $x > $to} continue
        if {$best eq "" || ($kind eq "max" && $y > [lindex $best 1]) || ($kind eq "min" && $y < [lindex $best 1])} {
            set best [list $x $y]
        }
    }
    if {$best eq ""} { error "measure: no sample between $from and $to" }
    return $best
}

# Peak of a sampled pulse, refined by a parabola through the top three samples
proc measure::peak {xs ys from to} {
    set index -1
    set top ""
    set position 0
    foreach x $xs y $ys {
        if {$x >= $from && $x <= $to && ($top eq "" || $y > $top)} {
            set top $y
            set index $position
        }
        incr position
    }
    if {$index < 0} { error "measure: no sample between $from and $to" }
    if {$index == 0 || $index == [llength $xs] - 1} {
        return [list [lindex $xs $index] $top]
    }
    lassign [lrange $xs [expr {$index - 1}] [expr {$index + 1}]] x0 x1 x2
    lassign [lrange $ys [expr {$index - 1}] [expr {$index + 1}]] y0 y1 y2
    # fit about the top sample, since at 0.1 s with 100 ns steps the squares of the
    # absolute times cancel to nothing in double precision
    set u0 [expr {$x0 - $x1}]
    set u2 [expr {$x2 - $x1}]
    if {$u0 == 0 || $u2 == 0 || $u0 == $u2} { return [list $x1 $y1] }
    set slope0 [expr {($y0 - $y1) / $u0}]
    set slope2 [expr {($y2 - $y1) / $u2}]
    set a [expr {($slope0 - $slope2) / ($u0 - $u2)}]
    set b [expr {$slope0 - $a * $u0}]
    if {$a >= 0} { return [list $x1 $y1] }
    set vertex [expr {-$b / (2.0 * $a)}]
    if {$vertex < $u0 || $vertex > $u2} { return [list $x1 $y1] }
    return [list [expr {$x1 + $vertex}] [expr {$y1 - $b * $b / (4.0 * $a)}]]
}

# Rising crossings of level, with a hysteresis band so that one slow edge counts once
proc measure::rising_edges {xs ys level {band 0.0}} {
    set count 0
    set state ""
    foreach y $ys {
        if {$state eq ""} {
            set state [expr {$y > $level ? "high" : "low"}]
            continue
        }
        if {$state eq "low" && $y > $level + $band} {
            incr count
            set state high
        } elseif {$state eq "high" && $y < $level - $band} {
            set state low
        }
    }
    return $count
}

# Least-squares line through the points; returns the largest absolute residual
proc measure::line_residual {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: a line fit needs three or more points with equal x and y counts"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} { error "measure: a line fit needs distinct x values" }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach x $xs y $ys {
        set residual [expr {abs($y - ($offset + $slope * $x))}]
        if {$residual > $worst} { set worst $residual }
    }
    return [list $worst $slope $offset]
}

# Phase margin of a loop gain given as real and imaginary parts over frequency.
# The gain must start above 1; the phase is unwrapped from the lowest frequency,
# where a negative-feedback loop has a phase near 0. Returns {margin_deg crossing_hz}.
proc measure::phase_margin {frequencies reals imaginaries} {
    set pi [expr {acos(-1.0)}]
    set previous_phase ""
    set previous ""
    foreach f $frequencies re $reals im $imaginaries {
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous_phase < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        if {$previous eq "" && $magnitude <= 1.0} {
            error "measure: the loop gain is below 1 at the lowest frequency"
        }
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            if {$m0 > 1.0 && $magnitude <= 1.0} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossing [expr {exp(log($f0) + $share * (log($f) - log($f0)))}]
                set phase_at [expr {$p0 + $share * ($phase - $p0)}]
                return [list [expr {180.0 + $phase_at}] $crossing]
            }
        }
        set previous [list $f $magnitude $phase]
        set previous_phase $phase
    }
    error "measure: the loop gain never falls to 1"
}

# Index of the first of a train of amplitudes from which every one lies within
# tolerance (a fraction) of the settled amplitude, the mean of the last three. The
# last three must agree within a fifth of the tolerance, or the train never settled.
proc measure::settled_from {amplitudes tolerance} {
    set count [llength $amplitudes]
    if {$count < 4} { error "measure: a settling train needs four or more amplitudes" }
    set tail [lrange $amplitudes end-2 end]
    set settled [expr {([lindex $tail 0] + [lindex $tail 1] + [lindex $tail 2]) / 3.0}]
    if {$settled <= 0} { error "measure: the settled amplitude $settled is not positive" }
    foreach amplitude $tail {
        if {abs($amplitude - $settled) > $tolerance * $settled / 5.0} {
            error "measure: the train has not settled by its last three amplitudes ($tail)"
        }
    }
    set first $count
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $amplitudes $index] - $settled) > $tolerance * $settled} break
        set first $index
    }
    return [list $first $settled]
}

# {A0 s} of an inverting stage's law vg = -s ln(1 + ga / (A0 s)) through two points
# (ga, vg), the small step first; s is 10 V where the gain does not rise with the step
proc measure::stage_law {ga_small vg_small ga_large vg_large} {
    if {$ga_small <= 0 || $ga_large <= $ga_small || $vg_small >= 0 || $vg_large >= 0} {
        error "measure: stage law needs 0 < ga_small < ga_large and negative vg, got\
            ($ga_small, $vg_small) and ($ga_large, $vg_large)"
    }
    set residual {{s ga_a vg_a ga_b vg_b} {
        set a0 [expr {$ga_a / ($s * (exp(-$vg_a / $s) - 1.0))}]
        return [list $a0 [expr {-$s * log(1.0 + $ga_b / ($a0 * $s)) - $vg_b}]]
    }}
    set high 10.0
    lassign [apply $residual $high $ga_small $vg_small $ga_large $vg_large] a0 at_high
    if {$at_high >= 0} {
        return [list $a0 $high]
    }
    set low [expr {-$vg_large / 50.0}]
    lassign [apply $residual $low $ga_small $vg_small $ga_large $vg_large] a0 at_low
    if {$at_low <= 0} {
        error "measure: the stage's gain rises too fast for its law"
    }
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        lassign [apply $residual $middle $ga_small $vg_small $ga_large $vg_large] a0 value
        if {$value > 0} { set low $middle } else { set high $middle }
    }
    return [list $a0 [expr {sqrt($low * $high)}]]
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}
