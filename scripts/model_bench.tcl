#!/usr/bin/env tclsh
# Channel model fitted to its blocks

# usage: tclsh scripts/model_bench.tcl
# Run by signoff as a command bench: works in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, prints "name = value" lines and exits non-zero on any failure.

set root [pwd]
source [file join $root scripts measure.tcl]

set electron 1.602177e-19
set boltzmann 1.380649e-23
set detector 50e-12
set leakage 10e-12
set charges {3000 6000 10000 20000 35000 50000 70000 90000}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "model bench: $name is not set; run it through signoff"
    }
    return $::env($name)
}

set dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd [environment SIGNOFF_VDD]
set vddd [environment SIGNOFF_VDDD]
set temp [environment SIGNOFF_TEMP]
set thermal_voltage [expr {$boltzmann * ($temp + 273.15) / $electron}]

# Load the kit's compiled device models in every ngspice run of this folder
set handle [open [file join $dir .spiceinit] w]
puts $handle "set num_threads=1"
foreach model {psp103 psp103_nqs r3_cmc mosvar} {
    puts $handle "osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
}
close $handle

# Compile the model into the run folder
puts "compiling model/maaqfe_channel.va"
set osdi [file join $dir maaqfe_channel.osdi]
exec openvaf [file join $root model maaqfe_channel.va] -o $osdi >@ stdout 2>@ stderr
if {![file exists $osdi]} { error "model bench: openvaf wrote no $osdi" }

# Writes a deck from its template and runs it in the run folder
proc run_deck {name substitutions} {
    global root dir
    set handle [open [file join $root benches model $name.sp]]
    set text [string map $substitutions [read $handle]]
    close $handle
    if {[regexp {@[A-Z]+@} $text missing]} { error "model bench: $name.sp keeps $missing" }
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle

    puts "running $name"
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        error "model bench: ngspice failed on $name.sp: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{Error} {Transient op failed} {timestep too small} {simulation(s) aborted}} {
        if {[string first $pattern $text] >= 0} {
            error "model bench: '$pattern' in $name.log"
        }
    }
}

# The 'name = value' lines of a run's .par file
proc par {name} {
    global dir
    return [measure::read_scalars [file join $dir $name.par]]
}

# Shaped pulse height above the baseline of one run's table
proc pulse_height {file column t_event} {
    set table [measure::read_table $file]
    set times [measure::column $table time]
    set values [measure::column $table $column]
    set baseline [measure::mean $times $values [expr {$t_event - 5e-6}] $t_event]
    lassign [measure::peak $times $values $t_event [expr {$t_event + 5e-6}]] peak_time peak
    return [list [expr {$peak - $baseline}] $baseline [expr {$peak_time - $t_event}]]
}

# Least-squares line through the samples between two times: {slope value_at_from}
proc line_fit {times values from to} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach t $times v $values {
        if {$t < $from || $t > $to} continue
        set x [expr {$t - $from}]
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $v}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $v}]
    }
    if {$n < 10} { error "model bench: only $n samples between $from and $to" }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# First time after start at which values cross level
proc crossing {times values start level} {
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t >= $start && $previous_t ne {} && $previous_t >= $start
                && ($previous_v - $level) * ($v - $level) <= 0 && $v != $previous_v} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "model bench: no crossing of $level after $start"
}

set block_runs [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root]

# Channel: the CSA output step, rise and reset current, the baseline and the noise
run_deck channel_sweep $block_runs
set sweep [par channel_sweep]
set t_event [measure::scalar $sweep t_event]
set full_charge [expr {[lindex $charges end] * $electron}]
set table [measure::read_table [file join $dir channel_[lindex $charges end].dat]]
set channel_times [measure::column $table time]
set out [measure::column $table v(xch.out)]
set shaped [measure::column $table v(shaped)]
set out_rest [measure::mean $channel_times $out [expr {$t_event - 5e-6}] $t_event]
set baseline [measure::mean $channel_times $shaped [expr {$t_event - 5e-6}] $t_event]
set levels [par channel_levels]
foreach name {in_rest pz_rest vg_rest} {
    set $name [measure::scalar $levels $name]
}
set vsg [expr {$vdd - $in_rest}]
set vg_offset [expr {$vg_rest - $in_rest}]

# CSA core capacitances and reset law, its ports held at their idle levels
set low [expr {$in_rest - 0.3}]
run_deck csa_caps [concat $block_runs [list @IN@ $in_rest @OUT@ $out_rest @PZ@ $pz_rest @LOW@ $low]]
set caps [par csa_caps]
foreach name {cf cpz cin_total cinj_small cinj_big cpz_node} {
    set $name [measure::scalar $caps $name]
    if {[set $name] <= 0} { error "model bench: $name is not positive" }
}
set npz [expr {$cpz / $cf}]

# The input port's current also flows through Cf and both injection capacitors, which
# the model carries on their own
set cin [expr {$cin_total - $cf - $cinj_small - $cinj_big}]
if {$cin <= 0} { error "model bench: the input has $cin F besides Cf and Cinj" }
set cpz_stray [expr {$cpz_node - $cpz}]
if {$cpz_stray < 0} { error "model bench: pz has $cpz_stray F to ground" }

# The recovery switch adds isw exp(Vsd / vsw) past about 0.13 V: take it at 0.20 and
# 0.25 V, less Mf's saturated current at 0.10 V
set law [measure::read_table [file join $dir reset_law.dat]]
set drops {}
foreach level [measure::column $law v-sweep] { lappend drops [expr {$in_rest - $level}] }
set currents [measure::column $law i(vfb)]
set law_i0 [measure::value_at $drops $currents 0.10]
set switch_a [expr {[measure::value_at $drops $currents 0.20] - $law_i0}]
set switch_b [expr {[measure::value_at $drops $currents 0.25] - $law_i0}]
if {$law_i0 <= 0 || $switch_a <= 0 || $switch_b <= $switch_a} {
    error "model bench: reset law gave $law_i0 A at 0.1 V, $switch_a and $switch_b A from the switch"
}
set vsw [expr {0.05 / log($switch_b / $switch_a)}]
set isw [expr {$switch_a / exp(0.20 / $vsw)}]

# Shaper: R1, R2, C2, the gain stage's gain and the follower's
run_deck shaper_step $block_runs
set step [par shaper_step]
set t_small [measure::scalar $step t_small]
set t_step [measure::scalar $step t_step]
set t_end [measure::scalar $step t_end]
set i_step [measure::scalar $step i_step]
set table [measure::read_table [file join $dir shaper_step.dat]]
set times [measure::column $table time]
foreach {name column} {pz v(pz) ga v(ga) shaped v(shaped) vg v(xshaper.vg)} {
    set values($name) [measure::column $table $column]
    set before($name) [measure::mean $times $values($name) 1e-6 [expr {$t_small - 1e-6}]]
    set after($name) [measure::mean $times $values($name) [expr {$t_end - 1e-6}] $t_end]
    set change($name) [expr {$after($name) - $before($name)}]
}
set r1 [expr {($change(pz) - $change(vg)) / -$i_step}]
set r2 [expr {($change(ga) - $change(vg)) / $i_step}]
set stage_gain [expr {-$change(ga) / $change(vg)}]
set follower_gain [expr {$change(shaped) / $change(ga)}]

# The follower's gain rises from g0 at its idle level to g1 within some tens of mV:
# shaped = baseline + g1 x - (g1 - g0) x0 (1 - exp(-x / x0)), x the rise at ga.
# The mid and large steps give g1 and (g1 - g0) x0, the small one x0.
set secants {}
foreach start [list [measure::scalar $step t_small] $t_step [measure::scalar $step t_large]] {
    set from [expr {$start + 18e-6}]
    set to [expr {$start + 20e-6}]
    set x [expr {[measure::mean $times $values(ga) $from $to] - $before(ga)}]
    set y [expr {[measure::mean $times $values(shaped) $from $to] - $before(shaped)}]
    if {$x <= 0 || $y <= 0} { error "model bench: a shaper step gave no rise" }
    lappend secants $x [expr {$y / $x}]
}
lassign $secants x_small s_small x_mid s_mid x_large s_large
set bend [expr {($s_large - $s_mid) / (1.0 / $x_mid - 1.0 / $x_large)}]
set follower_high [expr {$s_large + $bend / $x_large}]
set share [expr {($follower_high - $s_small) * $x_small / $bend}]
if {$bend <= 0 || $share <= 0} {
    set follower_low $s_mid
    set follower_high $s_mid
    set follower_knee 0.01
} else {
    if {$share >= 0.99} { error "model bench: the follower's small-step gain does not fit its law" }
    set follower_knee [expr {-$x_small / log(1.0 - $share)}]
    set follower_low [expr {$follower_high - $bend / $follower_knee}]
}
set follower_gain $follower_high

# The stage's law, vg = -s ln(1 + ga / (A0 s)): a weak-inversion input device driving its
# load's output conductance. A0 and s go through the small and the large step; a stage
# whose gain does not rise with the step is taken as linear (s of 10 V).
set stage_points {}
foreach start [list [measure::scalar $step t_small] [measure::scalar $step t_large]] {
    set from [expr {$start + 18e-6}]
    set to [expr {$start + 20e-6}]
    set x [expr {[measure::mean $times $values(ga) $from $to] - $before(ga)}]
    set y [expr {[measure::mean $times $values(vg) $from $to] - $before(vg)}]
    if {$x <= 0 || $y >= 0} { error "model bench: a shaper step moved ga by $x V and vg by $y V" }
    lappend stage_points $x $y
}
lassign $stage_points ga_small vg_small ga_large vg_large
lassign [measure::stage_law $ga_small $vg_small $ga_large $vg_large] stage_gain stage_slope

if {$r1 <= 0 || $r2 <= 0 || $stage_gain <= 0 || $follower_gain <= 0} {
    error "model bench: shaper step gave r1 $r1, r2 $r2, stage gain $stage_gain, follower gain $follower_gain"
}

# tau2 is the area between the settled value and the first-order rise, over the settled step
set area 0.0
set previous_t {}
foreach t $times v $values(ga) {
    if {$t >= $t_step && $t <= $t_end} {
        set gap [expr {($after(ga) - $v) / $change(ga)}]
        if {$previous_t ne {}} {
            set area [expr {$area + 0.5 * ($gap + $previous_gap) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_gap $gap
    }
}
set tau2 $area
set c2 [expr {$tau2 / $r2}]
set tau1 [expr {$r1 * $cpz}]

# Mf returns the charge at I0 (1 - exp(-drop / UT)) less the leakage, so the output
# climbs back along a nearly straight line: extrapolate it back to the event
lassign [line_fit $channel_times $out [expr {$t_event + 3e-6}] [expr {$t_event + 12e-6}]] slope out_at_fit
set from [expr {$t_event + 3e-6}]
set out_step [expr {$out_rest - ($out_at_fit - $slope * ($from - $t_event))}]
if {$out_step <= 0 || $slope <= 0} {
    error "model bench: CSA output step $out_step V with slope $slope V/s"
}
set mean_drop [expr {$out_rest - ($out_at_fit + $slope * 4.5e-6)}]
set i0 [expr {$law_i0 / (1.0 - exp(-0.10 / $thermal_voltage))}]

# Cf discharges faster than Mf alone would, because the input itself draws current
# (gate and junction leakage of the input device), which the model takes as constant
set input_current [expr {$cf * $slope + $leakage - $i0 * (1.0 - exp(-$mean_drop / $thermal_voltage))}]

# 10% to 90% of the step, and a one-pole loop's time constant from it
set t10 [crossing $channel_times $out $t_event [expr {$out_rest - 0.1 * $out_step}]]
set t90 [crossing $channel_times $out $t_event [expr {$out_rest - 0.9 * $out_step}]]
set rise_tau [expr {($t90 - $t10) / log(9.0)}]

# Open-loop gain from the charge loss, gain-bandwidth from the rise
# total_capacitance is all that the input sees, Cf included
set total_capacitance [expr {$detector + $cin_total}]
set inverse_gain [expr {$out_step / $full_charge}]
set inverse_gain [expr {1.0 / $inverse_gain}]
if {$inverse_gain <= $cf} {
    error "model bench: CSA gain [expr {1.0 / $inverse_gain}] V/C is above 1/Cf"
}
set a0_step [expr {$total_capacitance / ($inverse_gain - $cf)}]
set gbw_step [expr {$total_capacitance / (2.0 * acos(-1) * $cf * $rise_tau)}]
set charge_loss_pct [expr {(1.0 - $cf / $inverse_gain) * 100.0}]

# The regulated cascode's gain falls from a few kHz on, so the CSA's open-loop gain is
# no single pole (at ss, 0 C about 6,400 at 10 kHz and 2,200 at 400 kHz). The model's
# pole is fitted to the transimpedance Z = out / I_in over the band, weighted by the
# energy of the shaped pulse at each frequency, |tau1 / ((1 + s tau1)(1 + s tau2))|^2
# per unit frequency:
# 1 / A = (-1 / Z - (s Cf + g_f)) / (s C_total + g_f) = 1 / A0 + s tau / A0, with C_total
# all that the input sees (Cf, Cinj, the amplifier's own and the detector) and g_f
# Mf's conductance at its idle current.
set pi [expr {acos(-1)}]
set transimpedance [measure::read_table [file join $dir csa_ac.dat]]
set g_f [expr {($i0 - ($leakage - $input_current)) / $thermal_voltage}]
set sum_weight 0.0
set sum_re 0.0
set sum_im 0.0
set sum_omega 0.0
foreach frequency [measure::column $transimpedance frequency] z_re [measure::column $transimpedance z_re] \
        z_im [measure::column $transimpedance z_im] {
    set omega [expr {2.0 * $pi * $frequency}]
    set z_squared [expr {$z_re * $z_re + $z_im * $z_im}]
    if {$z_squared <= 0} { error "model bench: no CSA transimpedance at $frequency Hz" }
    set numerator_re [expr {-$z_re / $z_squared - $g_f}]
    set numerator_im [expr {$z_im / $z_squared - $omega * $cf}]
    set denominator_im [expr {$omega * $total_capacitance}]
    set denominator_squared [expr {$g_f ** 2 + $denominator_im ** 2}]
    set inverse_re [expr {($numerator_re * $g_f + $numerator_im * $denominator_im) / $denominator_squared}]
    set inverse_im [expr {($numerator_im * $g_f - $numerator_re * $denominator_im) / $denominator_squared}]
    # samples are spaced evenly in log f, so each stands for a band of width f
    set weight [expr {$frequency * $tau1 ** 2 / ((1.0 + ($omega * $tau1) ** 2) * (1.0 + ($omega * $tau2) ** 2))}]
    set sum_weight [expr {$sum_weight + $weight}]
    set sum_re [expr {$sum_re + $weight * $inverse_re}]
    set sum_im [expr {$sum_im + $weight * $omega * $inverse_im}]
    set sum_omega [expr {$sum_omega + $weight * $omega ** 2}]
}
set inverse_gain_band [expr {$sum_re / $sum_weight}]
set tau_over_a0 [expr {$sum_im / $sum_omega}]
if {$inverse_gain_band <= 0 || $tau_over_a0 <= 0} {
    error "model bench: CSA open-loop gain fit gave 1/A0 $inverse_gain_band and tau/A0 $tau_over_a0"
}
set a0 [expr {1.0 / $inverse_gain_band}]
set gbw [expr {1.0 / (2.0 * $pi * $tau_over_a0)}]
set f_shaper [expr {1.0 / (2.0 * $pi * sqrt($tau1 * $tau2))}]

# Noise at the shaper output, and its density at the shaping frequency
set noise_rms_detector [measure::scalar $sweep noise_rms_detector]
set noise_rms_tester [measure::scalar $sweep noise_rms_tester]
set spectrum [measure::read_table [file join $dir noise_spectrum.dat]]
set noise_density [measure::value_at [measure::column $spectrum frequency] \
    [measure::column $spectrum onoise_spectrum] 200e3]

# Parameters of the model at this corner
set parameters [dict create \
    cf $cf cin $cin a0 $a0 gbw $gbw vsg $vsg input_current $input_current i0 $i0 isw $isw vsw $vsw npz $npz cpz_stray $cpz_stray \
    r1 $r1 r2 $r2 c2 $c2 stage_gain $stage_gain stage_slope $stage_slope vg_offset $vg_offset \
    follower_low $follower_low follower_high $follower_high follower_knee $follower_knee baseline $baseline \
    cinj_small $cinj_small cinj_big $cinj_big]
set handle [open [file join $dir model.params] w]
dict for {name value} $parameters { puts $handle "$name = $value" }
puts $handle "noise_rms_detector = $noise_rms_detector"
puts $handle "noise_rms_tester = $noise_rms_tester"
close $handle
set card {}
dict for {name value} $parameters { append card " $name=$value" }

# Run the model on the same charges
run_deck model_sweep [list @VDD@ $vdd @VDDD@ $vddd @TEMP@ $temp @PARAMETERS@ $card @OSDI@ $osdi]
set worst 0.0
foreach charge $charges {
    lassign [pulse_height [file join $dir channel_$charge.dat] v(shaped) $t_event] transistors
    lassign [pulse_height [file join $dir model_$charge.dat] v(shaped) $t_event] model model_base model_time
    if {$transistors <= 0 || $model <= 0} { error "model bench: no pulse at $charge electrons" }
    set error_pct [expr {($model - $transistors) / $transistors * 100.0}]
    puts [format "%6d e-: transistors %.2f mV, model %.2f mV, %+.2f%%" $charge \
        [expr {$transistors * 1e3}] [expr {$model * 1e3}] $error_pct]
    if {abs($error_pct) > abs($worst)} { set worst $error_pct }
    set model_peak $model
    set model_peaking $model_time
    set transistor_peak $transistors
}

# Figures
measure::figure peak_error_pct [expr {abs($worst)}]
measure::figure peak_mv [expr {$model_peak * 1e3}]
measure::figure peaking_us [expr {$model_peaking * 1e6}]
measure::figure transistor_peak_mv [expr {$transistor_peak * 1e3}]
measure::figure cf_ff [expr {$cf * 1e15}]
measure::figure cpz_pf [expr {$cpz * 1e12}]
measure::figure pole_zero_ratio $npz
measure::figure cpz_stray_ff [expr {$cpz_stray * 1e15}]
measure::figure input_capacitance_pf [expr {$cin * 1e12}]
measure::figure open_loop_gain $a0
measure::figure open_loop_gain_step $a0_step
measure::figure gbw_step_mhz [expr {$gbw_step * 1e-6}]
measure::figure shaper_frequency_khz [expr {$f_shaper * 1e-3}]
measure::figure charge_loss_pct $charge_loss_pct
measure::figure gbw_mhz [expr {$gbw * 1e-6}]
measure::figure rise_ns [expr {$rise_tau * 1e9}]
measure::figure i0_pa [expr {$i0 * 1e12}]
measure::figure input_current_pa [expr {$input_current * 1e12}]
measure::figure switch_at_200mv_pa [expr {$switch_a * 1e12}]
measure::figure switch_slope_mv [expr {$vsw * 1e3}]
measure::figure r1_kohm [expr {$r1 * 1e-3}]
measure::figure r2_mohm [expr {$r2 * 1e-6}]
measure::figure c2_ff [expr {$c2 * 1e15}]
measure::figure tau1_us [expr {$tau1 * 1e6}]
measure::figure tau2_us [expr {$tau2 * 1e6}]
measure::figure stage_gain $stage_gain
measure::figure stage_slope_mv [expr {$stage_slope * 1e3}]
measure::figure vg_offset_mv [expr {$vg_offset * 1e3}]
measure::figure follower_gain $follower_high
measure::figure follower_gain_idle $follower_low
measure::figure follower_knee_mv [expr {$follower_knee * 1e3}]
measure::figure baseline_v $baseline
measure::figure noise_rms_mv [expr {$noise_rms_detector * 1e3}]
measure::figure noise_rms_tester_mv [expr {$noise_rms_tester * 1e3}]
measure::figure noise_density_nv [expr {$noise_density * 1e9}]
