#!/usr/bin/env tclsh
# Bench figures from ngspice output

# usage: tclsh scripts/figures.tcl BENCH ?DIR?
# DIR defaults to $SIGNOFF_DIR. Prints "name = value" lines; exits non-zero on any
# missing or unreadable input.

source [file join [file dirname [info script]] measure.tcl]

set electron 1.602177e-19

# When Newton and its gmin and source stepping fail, ngspice takes the operating point
# from a transient from power-up instead. That is an operating point only when the deck
# made the transient long enough for the channel to settle (its optran line, 1 ms or
# more); ngspice's own 10 us leaves the reset far from its state.
# a file of the run as text; what is missing is an error
proc run_text {file what} {
    if {![file readable $file]} { error "the $what $file is missing" }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

proc optran_time {dir} {
    set text [run_text [file join $dir run.sp] deck]
    if {![regexp -line -nocase {^\s*optran\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> stop]} {
        return 10e-6
    }
    return [measure::spice_number $stop]
}

proc check_log {dir} {
    set text [run_text [file join $dir run.log] "ngspice log"]
    foreach pattern {{Transient op failed} {timestep too small}} {
        if {[string first $pattern $text] >= 0} {
            error "the operating point did not converge ('$pattern' in run.log)"
        }
    }
    if {[string first {Transient op started} $text] >= 0} {
        set runtime [optran_time $dir]
        if {$runtime < 1e-3} {
            error "the operating point came from a transient of [format %g $runtime] s, too short to settle"
        }
    }
}

# Decks that print their own figures run this alone
proc bench_converged {dir} {
    check_log $dir
}

# Shaped-pulse figures of one event: {baseline peak peak_time}
proc pulse_shape {times values t_event} {
    set baseline [measure::mean $times $values [expr {$t_event - 5e-6}] $t_event]
    lassign [measure::peak $times $values $t_event [expr {$t_event + 5e-6}]] peak_time peak
    return [list $baseline $peak $peak_time]
}

# Reads NAME.par and NAME.dat of a run that saved shaped and hit
proc shaped_run {dir name} {
    set scalars [measure::read_scalars [file join $dir $name.par]]
    set table [measure::read_table [file join $dir $name.dat]]
    return [list $scalars [measure::column $table time] [measure::column $table v(shaped)] \
        [measure::column $table v(hit)]]
}

# Discriminator rising edges through half of VDDD
proc hits {times hit scalars} {
    set vddd [measure::scalar $scalars vddd_level]
    return [measure::rising_edges $times $hit [expr {$vddd / 2.0}] [expr {$vddd / 10.0}]]
}

proc bench_pulse {dir} {
    global electron
    lassign [shaped_run $dir pulse] scalars times shaped hit
    set t_event [measure::scalar $scalars t_event]
    set charge [expr {[measure::scalar $scalars charge_e] * $electron}]

    lassign [pulse_shape $times $shaped $t_event] baseline peak peak_time
    set amplitude [expr {$peak - $baseline}]
    if {$amplitude <= 0} { error "pulse: no positive peak after the event" }

    # baseline 10 us after the event, and the deepest dip after the peak, in % of this peak
    set later [measure::value_at $times $shaped [expr {$t_event + 10e-6}]]
    lassign [measure::extreme $times $shaped $peak_time [lindex $times end] min] -> dip
    set undershoot [expr {max(0.0, $baseline - $dip)}]

    measure::figure peak_mv [expr {$amplitude * 1e3}]
    measure::figure peaking_us [expr {($peak_time - $t_event) * 1e6}]
    measure::figure gain_mv_per_fc [expr {$amplitude * 1e3 / ($charge * 1e15)}]
    measure::figure baseline_pct [expr {abs($later - $baseline) / $amplitude * 100.0}]
    measure::figure undershoot_pct [expr {$undershoot / $amplitude * 100.0}]
    measure::figure hits [hits $times $hit $scalars]
}

proc bench_linearity {dir} {
    global electron
    set scalars [measure::read_scalars [file join $dir linearity.par]]
    set t_event [measure::scalar $scalars t_event]
    set count [expr {int([measure::scalar $scalars runs])}]
    if {$count < 3} { error "linearity: only $count runs" }
    set charges {}
    set peaks {}
    for {set run 1} {$run <= $count} {incr run} {
        set table [measure::read_table [file join $dir linearity_$run.dat]]
        set times [measure::column $table time]
        set shaped [measure::column $table v(shaped)]
        lassign [pulse_shape $times $shaped $t_event] baseline peak
        lappend charges [measure::scalar $scalars charge_$run]
        lappend peaks [expr {$peak - $baseline}]
    }

    # full scale is the largest charge's peak
    lassign [measure::line_residual $charges $peaks] worst slope offset
    set full_scale [lindex [lsort -real $peaks] end]
    measure::figure nonlinearity_pct [expr {$worst / $full_scale * 100.0}]
    measure::figure slope_uv_per_e [expr {$slope * 1e6}]
}

proc bench_noise {dir} {
    set scalars [measure::read_scalars [file join $dir noise.par]]
    set table [measure::read_table [file join $dir noise.dat]]
    set times [measure::column $table time]
    set shaped [measure::column $table v(shaped)]
    set t_event [measure::scalar $scalars t_event]
    set electrons [measure::scalar $scalars charge_e]
    set rms [measure::scalar $scalars onoise_total]
    lassign [pulse_shape $times $shaped $t_event] baseline peak
    set per_electron [expr {($peak - $baseline) / $electrons}]
    if {$per_electron <= 0} { error "noise: no positive reference peak" }
    measure::figure output_noise_uv [expr {$rms * 1e6}]
    measure::figure enc_e [expr {$rms / $per_electron}]
}

proc loop_margin {file} {
    set table [measure::read_table $file]
    return [measure::phase_margin [measure::column $table frequency] \
        [measure::column $table t_re] [measure::column $table t_im]]
}

# a loop measured on one channel with the detector, then without it
proc two_loops {detector no_detector} {
    lassign [loop_margin $detector] margin crossing
    measure::figure pm_detector_deg $margin
    measure::figure crossing_detector_mhz [expr {$crossing * 1e-6}]
    lassign [loop_margin $no_detector] margin crossing
    measure::figure pm_no_detector_deg $margin
    measure::figure crossing_no_detector_mhz [expr {$crossing * 1e-6}]
}

proc bench_loop {dir} {
    two_loops [file join $dir loop_detector.dat] [file join $dir loop_no_detector.dat]
}

proc bench_boost_loop {dir} {
    two_loops [file join $dir boost_detector.dat] [file join $dir boost_no_detector.dat]
}

# the core alone drawn, no detector
proc bench_csa_loop {dir} {
    lassign [loop_margin [file join $dir loop_no_detector.dat]] margin crossing
    measure::figure pm_no_detector_deg $margin
    measure::figure crossing_no_detector_mhz [expr {$crossing * 1e-6}]
}

proc bench_shaper_loop {dir} {
    lassign [loop_margin [file join $dir shaper_loop.dat]] margin crossing
    measure::figure pm_deg $margin
    measure::figure crossing_mhz [expr {$crossing * 1e-6}]
}

# The baseline follows VDD, so each step leaves a new level: recovery is the time from a
# step until shaped stays within 1% of full scale (3 mV) of the level 35 us later.
proc settle_time {times values t_step} {
    set final [measure::value_at $times $values [expr {$t_step + 35e-6}]]
    set settled $t_step
    foreach t $times v $values {
        if {$t <= $t_step || $t > $t_step + 35e-6} continue
        if {abs($v - $final) > 3e-3} { set settled $t }
    }
    return [expr {$settled - $t_step}]
}

proc bench_supply_step {dir} {
    lassign [shaped_run $dir supply_step] scalars times shaped hit
    set fall [settle_time $times $shaped [measure::scalar $scalars t_fall]]
    set rise [settle_time $times $shaped [measure::scalar $scalars t_rise]]
    measure::figure false_hits [hits $times $hit $scalars]
    measure::figure recovery_us [expr {max($fall, $rise) * 1e6}]
}

# Events arrive every period from t_first; the figure counts from the end of the ramp
proc bench_powerup {dir} {
    set scalars [measure::read_scalars [file join $dir powerup.par]]
    set table [measure::read_table [file join $dir powerup.dat]]
    set times [measure::column $table time]
    set shaped [measure::column $table v(shaped)]
    set t_first [measure::scalar $scalars t_first]
    set period [measure::scalar $scalars period]
    set amplitudes {}
    for {set event 0} {$event < int([measure::scalar $scalars events])} {incr event} {
        lassign [pulse_shape $times $shaped [expr {$t_first + $event * $period}]] baseline peak
        lappend amplitudes [expr {$peak - $baseline}]
    }
    lassign [measure::settled_from $amplitudes 0.01] first settled
    set answered [expr {$t_first + $first * $period - [measure::scalar $scalars t_ramp]}]
    measure::figure powerup_us [expr {$answered * 1e6}]
    measure::figure settled_peak_mv [expr {$settled * 1e3}]
    measure::figure first_peak_mv [expr {[lindex $amplitudes 0] * 1e3}]
}

proc bench_power {dir} {
    set scalars [measure::read_scalars [file join $dir power.par]]
    set table [measure::read_table [file join $dir power.dat]]
    set times [measure::column $table time]
    set from [measure::scalar $scalars from]
    set to [lindex $times end]
    # supply currents are negative out of the sources' positive terminals
    set analog [expr {-[measure::mean $times [measure::column $table i(vdd)] $from $to]}]
    set digital [expr {-[measure::mean $times [measure::column $table i(vddd)] $from $to]}]
    set power [expr {$analog * [measure::scalar $scalars vdd_level] + $digital * [measure::scalar $scalars vddd_level]}]
    measure::figure vdd_ua [expr {$analog * 1e6}]
    measure::figure vddd_ua [expr {$digital * 1e6}]
    measure::figure power_uw [expr {$power * 1e6}]
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: figures.tcl BENCH ?DIR?"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set dir [lindex $argv 1]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
} else {
    puts stderr "figures: no folder given and SIGNOFF_DIR is unset"
    exit 2
}
if {[info commands bench_$bench] eq ""} {
    puts stderr "figures: unknown bench '$bench'"
    exit 2
}
if {[catch {check_log $dir; bench_$bench $dir} message]} {
    puts stderr "figures: $bench: $message"
    exit 1
}
