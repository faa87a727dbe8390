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

# Run commands, parallel at a time, and wait for all of them
# jobs is a list of {key command}. started is called with a job's key and the number
# still waiting as it starts, and finished with its key, exit status, output and
# seconds as it ends. Returns the errors that finished raised, which stop no run.
proc pipes::run_all {jobs parallel finished {started {}}} {
    variable queue $jobs
    variable limit $parallel
    variable on_finish $finished
    variable on_start $started
    variable running 0
    variable errors {}
    variable done 0
    while {$running < $limit && [llength $queue] > 0} { launch }
    if {$running > 0} { vwait [namespace current]::done }
    return $errors
}

proc pipes::launch {} {
    variable queue
    variable running
    variable on_start
    variable output
    variable begun
    variable keys
    lassign [lindex $queue 0] key command
    set queue [lrange $queue 1 end]
    set channel [open "|$command 2>@1" r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    set begun($channel) [clock seconds]
    set keys($channel) $key
    fileevent $channel readable [list [namespace current]::collect $channel]
    incr running
    if {$on_start ne ""} { {*}$on_start $key [llength $queue] }
}

# Gather a run's output, and at its end hand it on and start the next
proc pipes::collect {channel} {
    variable queue
    variable running
    variable limit
    variable on_finish
    variable output
    variable begun
    variable keys
    variable errors
    variable done
    append output($channel) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set status [close_status $channel]
    set text $output($channel)
    set seconds [expr {[clock seconds] - $begun($channel)}]
    set key $keys($channel)
    unset output($channel) begun($channel) keys($channel)
    incr running -1
    if {[catch {{*}$on_finish $key $status $text $seconds} message]} {
        lappend errors "$key: $message"
    }

    while {$running < $limit && [llength $queue] > 0} { launch }
    if {$running == 0} { set done 1 }
}
