#!/usr/bin/env tclsh
# Corner crossings outside the sign-off

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts pipes.tcl]

set config_file signoff/maaqfe.toml
set limits_file signoff/maaqfe.limits.toml
set out build/crossings
set crossings_file $out/crossings.toml
set table_file $out/table.rst
set summary_file $out/summary.rst
set runs $out/runs
set parallel [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]

# Read the TOML subset

# tcllib has no TOML parser, so only what the sign-off files use is read: comments,
# [table] and [[array]] headers, and one-line keys holding a basic string with no
# escapes, a number, a boolean, an array or an inline table. Anything else is an error.
namespace eval toml {
    variable number {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable key {[A-Za-z0-9_-]+}
}

proc toml::take {text position_var pattern {found_var ""}} {
    upvar $position_var position
    if {![regexp -start $position -indices "\\A\[ \t\]*($pattern)" $text whole token]} {
        return 0
    }
    if {$found_var ne ""} {
        upvar $found_var found
        set found [string range $text {*}$token]
    }
    set position [expr {[lindex $whole 1] + 1}]
    return 1
}

proc toml::value {text position_var} {
    upvar $position_var position
    variable number
    variable key
    if {[take $text position {"[^"\\]*"} found]} {
        return [string range $found 1 end-1]
    }
    if {[take $text position {true|false} found]} {
        return $found
    }
    if {[take $text position $number found]} {
        return $found
    }
    if {[take $text position {\[}]} {
        set items {}
        while {![take $text position {\]}]} {
            lappend items [value $text position]
            if {![take $text position ,]} {
                if {![take $text position {\]}]} { error "expected , or \] in an array" }
                break
            }
        }
        return $items
    }
    if {[take $text position {\{}]} {
        set table {}
        if {[take $text position {\}}]} { return $table }
        while 1 {
            if {![take $text position $key name]} { error "expected a key in an inline table" }
            if {![take $text position =]} { error "expected = after $name" }
            dict set table $name [value $text position]
            if {[take $text position {\}}]} { return $table }
            if {![take $text position ,]} { error "expected , or \} in an inline table" }
        }
    }
    error "unsupported value '[string range $text $position end]' (this reader takes no\
        escapes, literal strings, dates or multi-line values)"
}

# Returns a list of sections {kind name keys}, kind being root, table or array, and keys a
# dict of key to {raw parsed}. The raw text is written out again as it stands.
proc toml::read {path} {
    variable key
    set handle [open $path]
    set lines [split [::read $handle] \n]
    close $handle

    set sections {}
    set kind root
    set name ""
    set keys {}
    set tables {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp "^\\\[\\\[($key)\\\]\\\]\[ \t\]*(#.*)?\$" $line -> header]} {
            lappend sections [list $kind $name $keys]
            lassign [list array $header {}] kind name keys
            continue
        }
        if {[regexp "^\\\[($key)\\\]\[ \t\]*(#.*)?\$" $line -> header]} {
            if {$header in $tables} { error "$path:$number: \[$header\] appears twice" }
            lappend tables $header
            lappend sections [list $kind $name $keys]
            lassign [list table $header {}] kind name keys
            continue
        }

        if {![regexp "^($key)\[ \t\]*=(.*)\$" $line -> name_of_key rest]} {
            error "$path:$number: not a header or a one-line key = value: $line"
        }
        if {[dict exists $keys $name_of_key]} { error "$path:$number: $name_of_key is given twice" }
        set position 0
        if {[catch {value $rest position} parsed]} { error "$path:$number: $parsed" }
        if {![regexp -start $position "\\A\[ \t\]*(#.*)?\$" $rest]} {
            set extra [string range $rest $position end]
            error "$path:$number: unexpected text after the value: $extra"
        }
        dict set keys $name_of_key [list [string trim [string range $rest 0 $position-1]] $parsed]
    }
    lappend sections [list $kind $name $keys]
    return $sections
}

proc toml::entries {sections kind name} {
    set found {}
    foreach section $sections {
        lassign $section section_kind section_name keys
        if {$section_kind eq $kind && $section_name eq $name} { lappend found $keys }
    }
    return $found
}

proc toml::get {keys name} {
    return [lindex [dict get $keys $name] 1]
}

proc toml::format_entry {header keys} {
    set lines {}
    if {$header ne ""} { lappend lines $header }
    dict for {name pair} $keys {
        lappend lines "$name = [lindex $pair 0]"
    }
    return [join $lines \n]
}

# Report and file helpers

proc say {message} {
    puts "crossings: $message"
    flush stdout
}

proc stop {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read the arguments and both files

set benches $argv
if {[llength $benches] == 0} {
    puts stderr "usage: tclsh scripts/crossings.tcl BENCH ?BENCH ...?"
    exit 2
}

foreach path [list $config_file $limits_file] {
    if {![file readable $path]} { stop "$path is missing" }
}
if {[catch {
    set config [toml::read $config_file]
    set limits [toml::read $limits_file]
} message]} {
    stop "cannot read the sign-off files: $message"
}

# Derive the crossings from the sign-off corners

set signoff_corners [toml::entries $limits array corner]
if {[llength $signoff_corners] == 0} { stop "$limits_file has no \[\[corner\]\]" }
set supplies {}
set temperatures {}
set signoff_points {}
set own_passive {}
foreach corner $signoff_corners {
    set name [toml::get $corner name]
    set vdd [toml::get $corner vdd]
    lappend supplies $vdd
    lappend temperatures [toml::get $corner temp]

    set params {}
    if {[dict exists $corner params]} { set params [toml::get $corner params] }
    if {[dict keys $params] ne "vddd" || [dict get $params vddd] != $vdd} {
        stop "corner $name: params are not vddd = vdd alone, so the crossings can't copy them"
    }

    # take one passive corner for res, cap and hbt
    set process [toml::get $corner process]
    if {$process eq "tt"} continue
    set passive ""
    foreach device {res cap hbt} {
        if {![dict exists $corner $device]} { stop "corner $name has no $device corner" }
        lappend passive [toml::get $corner $device]
    }
    if {[llength [lsort -unique $passive]] != 1} {
        stop "corner $name mixes passive corners ($passive)"
    }
    set passive [lindex $passive 0]
    if {[dict exists $own_passive $process] && [dict get $own_passive $process] ne $passive} {
        stop "the $process corners differ in their passive corners"
    }
    dict set own_passive $process $passive
    lappend signoff_points [list $process $passive $vdd [toml::get $corner temp]]
}
if {[lsort [dict keys $own_passive]] ne {ff ss}} {
    stop "the sign-off corners must hold ss and ff, not [dict keys $own_passive]"
}

set low_supply [tcl::mathfunc::min {*}$supplies]
set high_supply [tcl::mathfunc::max {*}$supplies]
set cold [tcl::mathfunc::min {*}$temperatures]
set hot [tcl::mathfunc::max {*}$temperatures]

# cross every process, passive, supply and temperature extreme that the sign-off leaves out
set crossings {}
foreach {process other} {ss ff ff ss} {
    foreach passive [list [dict get $own_passive $process] [dict get $own_passive $other]] {
        foreach {vdd supply_label} [list $low_supply lv $high_supply hv] {
            foreach {temp temp_label} [list $cold cold $hot hot] {
                if {[list $process $passive $vdd $temp] in $signoff_points} continue
                if {$passive eq [dict get $own_passive $process]} {
                    set name ${process}_${temp_label}_$supply_label
                } else {
                    set name ${process}_${passive}_${temp_label}_$supply_label
                }
                lappend crossings [dict create name $name process $process passive $passive \
                    vdd $vdd temp $temp]
            }
        }
    }
}
if {[llength $crossings] == 0} { stop "the sign-off corners leave no crossing" }
say "[llength $crossings] crossings of $low_supply to $high_supply V and $cold to $hot C"

# Pick the benches and rows

set bench_entries {}
foreach entry [toml::entries $config array bench] {
    dict set bench_entries [toml::get $entry name] $entry
}
foreach bench $benches {
    if {![dict exists $bench_entries $bench]} { stop "bench $bench is not in $config_file" }
}

# keep the rows that hold at every corner
set rows {}
foreach source [list $limits $config] {
    foreach row [toml::entries $source array spec] {
        if {[dict exists $row corners] || [dict exists $row samples]} continue
        lappend rows $row
    }
}

# drop rows whose bench does not exist yet
set needed $benches
set kept {}
foreach row $rows {
    set bench [lindex [split [toml::get $row figure] .] 0]
    if {![dict exists $bench_entries $bench]} {
        say "leaving out row [toml::get $row name]: no bench $bench in $config_file"
        continue
    }
    lappend kept $row
    if {$bench ni $needed} { lappend needed $bench }
}
set rows $kept

# Write the configuration

foreach {kind name} {table library table spice} {
    if {[llength [toml::entries $config $kind $name]] != 1} { stop "$config_file has no \[$name\]" }
}
if {[llength [toml::entries $limits table models]] != 1} { stop "$limits_file has no \[models\]" }
set root_keys [lindex [toml::entries $limits root ""] 0]
foreach name {kind kit} {
    if {![dict exists $root_keys $name]} { stop "$limits_file has no $name" }
}

set parts {}
lappend parts [join [list "# Generated by scripts/crossings.tcl from $config_file and $limits_file." \
    "# Edit those and run make crossings again."] \n]
lappend parts "name = \"crossings\"\n[toml::format_entry {} [dict filter $root_keys key kind kit]]"
lappend parts [toml::format_entry {[models]} [lindex [toml::entries $limits table models] 0]]
lappend parts [toml::format_entry {[library]} [lindex [toml::entries $config table library] 0]]
lappend parts [toml::format_entry {[spice]} [lindex [toml::entries $config table spice] 0]]
# the drawn cells, so that the crossings simulate the extracted core as the sign-off does
foreach cell [toml::entries $config array cell] {
    lappend parts [toml::format_entry {[[cell]]} $cell]
}
foreach crossing $crossings {
    dict with crossing {
        lappend parts [join [list {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
            "vdd = $vdd" "temp = $temp" "res = \"$passive\"" "cap = \"$passive\"" \
            "hbt = \"$passive\"" "params = {vddd = $vdd}"] \n]
    }
}
foreach bench $needed {
    lappend parts [toml::format_entry {[[bench]]} [dict get $bench_entries $bench]]
}
foreach row $rows {
    lappend parts [toml::format_entry {[[spec]]} $row]
}

file mkdir $out
write_text $crossings_file "[join $parts \n\n]\n"
say "wrote $crossings_file: [llength $needed] benches, [llength $rows] rows"

# Check it with signoff validate

if {[catch {exec signoff validate $crossings_file 2>@1} message]} {
    puts $message
    stop "signoff validate refused $crossings_file"
}
puts $message

# Record the state of the inputs

# The tree is shared, so a circuit or bench can change under a run. Digests taken before
# and after tell whether the table mixes two versions.
package require md5

proc input_digests {} {
    set paths [concat [glob -nocomplain circuits/* benches/*] scripts/figures.tcl \
        scripts/measure.tcl signoff/maaqfe.toml signoff/maaqfe.limits.toml]
    set digests {}
    foreach path [lsort $paths] {
        if {[file isfile $path]} { dict set digests $path [md5::md5 -hex -file $path] }
    }
    return $digests
}

if {[catch {
    set commit [exec git rev-parse --short HEAD]
    set changes [exec git status --porcelain -- circuits benches scripts/figures.tcl \
        scripts/measure.tcl signoff]
} message]} {
    stop "git can't describe the tree: $message"
}
set changed_paths [lmap line [split $changes \n] { string range $line 3 end }]
set digests_before [input_digests]

# Run the benches

file delete -force $runs $table_file
set queue {}
foreach bench $benches {
    foreach crossing $crossings {
        lappend queue [list $bench [dict get $crossing name]]
    }
}
set total [llength $queue]
set finished 0
set results {}

proc started_run {run waiting} {
    lassign $run bench corner
    say "start $bench at $corner ($waiting waiting)"
}

# Record the outcome of a run that has ended
proc finished_run {run status text seconds} {
    global finished total results runs
    lassign $run bench corner
    file mkdir $runs/$bench/$corner
    write_text $runs/$bench/$corner/signoff.log $text

    set outcome [outcome $bench $corner $status $text $runs/$bench/$corner]
    dict set results $bench $corner $outcome
    incr finished
    if {[dict get $outcome failed] ne ""} {
        set reason [dict get $outcome failed]
        say "$bench at $corner FAILED after $seconds s: $reason ($finished of $total)"
    } else {
        say "$bench at $corner ran in $seconds s ($finished of $total)"
    }
}

# Sorts signoff's output into figures, its messages on the run, row lines and the rest.
# Because signoff sim exits 1 whenever it prints a row as missed, such an exit alone is
# no failure of the run.
proc outcome {bench corner status text folder} {
    set prefix "$bench $corner: "
    set figures {}
    set messages {}
    set rows {}
    set other {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "Not a sign-off.*" $line]} continue
        if {[string first $prefix $line] == 0} {
            set items [lmap item [split [string range $line [string length $prefix] end] ,] {
                string trim $item
            }]
            if {[llength [lsearch -all -regexp -not $items {^[A-Za-z0-9_]+=\S+$}]] == 0} {
                lappend figures {*}$items
            } else {
                lappend messages [string range $line [string length $prefix] end]
            }
        } elseif {[string match "row *" $line]} {
            lappend rows $line
        } else {
            lappend other $line
        }
    }
    set missed [llength [lsearch -all -glob $rows "row *, missed*"]]

    # check the ngspice log, then what signoff said
    set failed ""
    set log $folder/spec/$bench/$corner/run.log
    set log_text ""
    if {[file readable $log]} { set log_text [read_text $log] }
    if {[regexp -nocase -line {^.*\merror\M.*$} $log_text line]} {
        set failed "ngspice: [string trim $line]"
    } elseif {[llength $messages] > 0} {
        regsub {; see \S+$} [lindex $messages 0] "" message
        set failed "signoff: $message"
    } elseif {$status ne "0" && !($status eq "1" && $missed > 0)} {
        set last [lindex $other end]
        set failed "signoff sim exited with $status[expr {$last eq "" ? "" : ": $last"}]"
    } elseif {![file readable $log]} {
        set failed "no ngspice log ($log)"
    } elseif {[llength $figures] == 0} {
        set failed "no figures printed"
    }
    return [dict create status $status figures $figures rows [concat $messages $rows $other] \
        failed $failed]
}

set run_start [clock seconds]
set jobs {}
foreach run $queue {
    lassign $run bench corner
    file mkdir [file dirname $runs/$bench/$corner]
    lappend jobs [list $run [list signoff sim $crossings_file $bench --corner $corner \
        --samples 0 -j 1 --out $runs/$bench/$corner]]
}
set runner_errors [pipes::run_all $jobs $parallel finished_run started_run]
if {[llength $runner_errors] > 0} {
    stop "[llength $runner_errors] runs could not be recorded: [join $runner_errors {; }]"
}
set run_seconds [expr {[clock seconds] - $run_start}]

set digests_after [input_digests]
set moved {}
foreach path [lsort -unique [concat [dict keys $digests_before] [dict keys $digests_after]]] {
    if {![dict exists $digests_before $path] || ![dict exists $digests_after $path]
            || [dict get $digests_before $path] ne [dict get $digests_after $path]} {
        lappend moved $path
    }
}

# Write the table

proc literal_lines {lines} {
    if {[llength $lines] == 0} { return "none printed" }
    return [join [lmap line $lines { string cat "| ``" $line "``" }] "\n       "]
}

set table {}
lappend table ".. Generated by scripts/crossings.tcl (make crossings) from $crossings_file,"
if {[llength $changed_paths] == 0} {
    lappend table "   on commit $commit."
} else {
    lappend table "   on commit $commit with work-tree changes in [join $changed_paths {, }]."
}
if {[llength $moved] > 0} {
    lappend table "   These inputs changed during the run: [join $moved {, }]."
}
lappend table ""
lappend table ".. list-table:: Corner crossings, one run of each bench, the CSA core extracted"
lappend table "   :header-rows: 1"
lappend table "   :widths: 10 16 12 26 36"
lappend table ""
lappend table "   * - Bench"
lappend table "     - Corner"
lappend table "     - Run"
lappend table "     - Figures"
lappend table "     - signoff rows"
set failures 0
set missed_rows {}
foreach bench $benches {
    foreach crossing $crossings {
        set corner [dict get $crossing name]
        set outcome [dict get $results $bench $corner]
        set status [dict get $outcome status]
        if {[dict get $outcome failed] ne ""} {
            set run "failed: ``[dict get $outcome failed]``"
            incr failures
        } elseif {$status eq "0"} {
            set run "ran"
        } else {
            set run "ran, exit $status"
        }
        set verdicts [literal_lines [dict get $outcome rows]]
        if {[llength [dict get $outcome rows]] == 0} {
            set verdicts "no row of this bench applies at every corner"
        }
        foreach line [dict get $outcome rows] {
            if {[string match "row *, missed*" $line]} {
                lappend missed_rows "$bench $corner: $line"
            }
        }
        dict with crossing {
            set where "$process devices, $passive passives, $vdd V, $temp C"
        }
        lappend table "   * - $bench"
        lappend table "     - | $corner"
        lappend table "       | $where"
        lappend table "     - $run"
        lappend table "     - [literal_lines [dict get $outcome figures]]"
        lappend table "     - $verdicts"
    }
}
write_text $table_file "[join $table \n]\n"

# The summary for doc/design_notes.rst: for each bench, the range of each figure over
# the crossings that ran, with the crossing at each end, and every row printed as missed.
proc figure_ranges {bench} {
    global crossings results
    set ranges {}
    foreach crossing $crossings {
        set corner [dict get $crossing name]
        set outcome [dict get $results $bench $corner]
        if {[dict get $outcome failed] ne ""} continue
        foreach item [dict get $outcome figures] {
            lassign [split $item =] name value
            if {![string is double -strict $value]} continue
            if {![dict exists $ranges $name]} {
                dict set ranges $name [list $value $corner $value $corner]
                continue
            }
            lassign [dict get $ranges $name] low low_corner high high_corner
            if {$value < $low} { set low $value; set low_corner $corner }
            if {$value > $high} { set high $value; set high_corner $corner }
            dict set ranges $name [list $low $low_corner $high $high_corner]
        }
    }
    set lines {}
    dict for {name range} $ranges {
        lassign $range low low_corner high high_corner
        if {$low == $high} {
            lappend lines "$name [format %.4g $low]"
        } else {
            lappend lines "$name [format %.4g $low] ($low_corner) to [format %.4g $high]\
                ($high_corner)"
        }
    }
    return $lines
}

set summary {}
lappend summary ".. Generated by scripts/crossings.tcl (make crossings) from $crossings_file,"
lappend summary [lindex $table 1]
lappend summary ""
lappend summary ".. list-table:: Corner crossings, each bench once at each of\
    [llength $crossings] crossings"
lappend summary "   :header-rows: 1"
lappend summary "   :widths: 12 12 40 36"
lappend summary ""
lappend summary "   * - Bench"
lappend summary "     - Runs"
lappend summary "     - Figures, lowest to highest (crossing)"
lappend summary "     - Rows missed or runs failed"
foreach bench $benches {
    set ran 0
    set faults {}
    foreach crossing $crossings {
        set corner [dict get $crossing name]
        set outcome [dict get $results $bench $corner]
        if {[dict get $outcome failed] ne ""} {
            lappend faults "$corner: run failed, [dict get $outcome failed]"
            continue
        }
        incr ran
        foreach line [dict get $outcome rows] {
            if {[regexp {^row (\S+), missed[^:]*: (.*) at \S+$} $line -> row figure]} {
                lappend faults "$corner: $row $figure"
            }
        }
    }
    lappend summary "   * - $bench"
    lappend summary "     - $ran of [llength $crossings] ran"
    lappend summary "     - [literal_lines [figure_ranges $bench]]"
    lappend summary "     - [expr {[llength $faults] == 0 ? "none" : [literal_lines $faults]}]"
}
write_text $summary_file "[join $summary \n]\n"

# Report the outcome

say "wrote $table_file and $summary_file: $total runs in $run_seconds s, $failures failed,\
    [llength $missed_rows] rows printed as missed"
foreach line $missed_rows {
    say "  missed  $line"
}
if {[llength $moved] > 0} {
    say "inputs changed during the run: [join $moved {, }]"
}
if {$failures > 0} {
    stop "$failures runs failed; their reasons are in $table_file"
}
if {[llength $moved] > 0} {
    stop "the table mixes two versions of its inputs; run make crossings again on a still tree"
}
