# Finger merge of an extracted leaf
#
# usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes one MOS for each finger. Fingers of one device (same model, length,
# finger width, gate, bulk and pair of diffusion nets) become one instance with ng
# fingers and the sum of their widths, junction areas and perimeters. Every other
# line (capacitors, resistors, MIMs) is copied as it is, so all of Magic's
# capacitance stays.

namespace eval merge {}

# A SPICE number with an optional scale suffix, as a double
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> value suffix]} {
        error "merge: can't read the number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# {model l finger gate bulk diffusions} of a MOS line's words, or "" for another line
proc merge::mos_key {words} {
    if {[llength $words] < 6 || ![string match -nocase {sg13_*v_[np]mos} [lindex $words 5]]} {
        return ""
    }
    lassign $words name drain gate source bulk model
    set params [merge::params [lrange $words 6 end]]
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "merge: $name has no $key"
        }
    }
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set finger [expr {[merge::number [dict get $params w]] / $fingers}]
    set diffusions [lsort [list $drain $source]]
    return [list $model [format %.4g [merge::number [dict get $params l]]] [format %.4g $finger] \
        $gate $bulk $diffusions]
}

proc merge::params {words} {
    set params {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "merge: can't read the parameter '$word'"
        }
        dict set params [string tolower $key] $value
    }
    return $params
}

# How many MOS instances a netlist's text holds
proc merge::count {text} {
    set count 0
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[merge::mos_key [regexp -all -inline {\S+} $line]] ne ""} {
            incr count
        }
    }
    return $count
}

# The merged netlist's text from the extracted netlist's text
proc merge::netlist {text} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    set groups {}
    set order {}
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            incr inside
        } elseif {$first eq ".ends"} {
            if {!$inside} {
                error "merge: .ends without .subckt"
            }
            foreach key $order {
                lappend out [merge::device $key [dict get $groups $key]]
            }
            set groups {}
            set order {}
            incr inside -1
        } elseif {$inside && [string match -nocase x* $first]} {
            set key [merge::mos_key $words]
            if {$key ne ""} {
                if {![dict exists $groups $key]} {
                    lappend order $key
                }
                dict lappend groups $key $words
                continue
            }
        }
        lappend out $line
    }
    if {$inside} {
        error "merge: .subckt without .ends"
    }
    return [join $out "\n"]
}

# One instance for the fingers of one device; its drain is the net that most fingers give
proc merge::device {key fingers} {
    lassign $key model l finger gate bulk diffusions
    set drains {}
    foreach words $fingers {
        dict incr drains [lindex $words 1]
    }
    set drain [lindex [lsort -stride 2 -index 1 -integer -decreasing $drains] 0]

    # add up areas and perimeters by net: a finger drawn the other way round has its
    # drain's on the merged device's source
    set sums [dict create w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    set count 0
    foreach words $fingers {
        set params [merge::params [lrange $words 6 end]]
        set turned [expr {[lindex $words 1] ne $drain}]
        foreach name {w ad as pd ps} {
            if {![dict exists $params $name]} {
                continue
            }
            set target $name
            if {$turned && $name ne "w"} {
                set target [string map {d s s d} $name]
            }
            dict set sums $target [expr {[dict get $sums $target] + [merge::number [dict get $params $name]]}]
        }
        incr count [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    }
    set source [lindex [lsearch -all -inline -not -exact $diffusions $drain] 0]
    if {$source eq ""} {
        set source $drain
    }
    set name [lindex [lindex $fingers 0] 0]
    set line "$name $drain $gate $source $bulk $model w=[format %.6g [dict get $sums w]] l=[merge::number $l]"
    append line " ng=$count"
    foreach name {ad as pd ps} {
        append line " $name=[format %.6g [dict get $sums $name]]"
    }
    return "$line pre_layout=0"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv in_path out_path
    set channel [open $in_path]
    set text [read $channel]
    close $channel
    set merged [merge::netlist $text]
    file mkdir [file dirname $out_path]
    set channel [open $out_path w]
    puts $channel $merged
    close $channel
    set before [merge::count $text]
    set after [merge::count $merged]
    puts "merge_fingers: $in_path, $before MOS fingers into $after devices, $out_path"
}
