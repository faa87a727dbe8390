# Command pipes

namespace eval pipes {}

# Close a command pipe and return the command's exit status
# A command killed by a signal or lost gives a word instead of a number.
proc pipes::close_status {pipe} {
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [lindex $code 2]
        }
        return "[lindex $code 0] ($message)"
    }
    return 0
}

# Run a command, echo each line with the regsub pairs of rewrites applied, and return
# its exit status and its lines as they came
proc pipes::streamed {command {indent ""} {rewrites {}}} {
    set output {}
    set pipe [open |[concat $command {2>@1}] r]
    while {[gets $pipe line] >= 0} {
        lappend output $line
        foreach {pattern replacement} $rewrites {
            regsub $pattern $line $replacement line
        }
        puts "$indent$line"
        flush stdout
    }
    return [list [close_status $pipe] $output]
}
