# Commands run side by side, each task a coroutine waiting on its own processes

namespace eval jobs {
    variable count 0
    variable results
    variable running
    variable wake
}

# Run a command with stderr joined to stdout; its exit status (0 when it succeeded) and output. Inside
# a task the wait lets the other tasks run.
proc jobs::command {args} {
    if {[info coroutine] eq ""} {
        set status [catch {exec {*}$args 2>@1} output options]
        return [list [status $status $options] $output]
    }
    set channel [open "|[list {*}$args 2>@1]" r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [info coroutine]]
    set output ""
    while {1} {
        yield
        append output [read $channel]
        if {[eof $channel]} {
            break
        }
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    return [list [status $status $options] [string trimright $output \n]]
}

proc jobs::status {failed options} {
    if {!$failed} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [lindex $code 2]
    }
    if {[lindex $code 0] eq "NONE"} {
        # Output on stderr alone, with a zero exit status
        return 0
    }
    return -1
}

# Apply a lambda to every item, at most limit at once, and return the results in the items' order.
# The first task that fails fails the whole map once every started task has finished.
proc jobs::map {limit lambda items} {
    variable count
    variable results
    variable running
    variable wake
    if {$limit < 1} {
        measure::fail "at least one job must run"
    }
    set key [incr count]
    set running($key) 0
    set total [llength $items]
    set next 0
    while {$next < $total || $running($key) > 0} {
        while {$next < $total && $running($key) < $limit} {
            incr running($key)
            coroutine ::jobs::task${key}_$next ::jobs::task $key $next $lambda [lindex $items $next]
            incr next
        }
        if {$running($key) > 0 && ($next >= $total || $running($key) >= $limit)} {
            vwait ::jobs::wake($key)
        }
    }

    # Gather the results, raising the first failure
    set found {}
    for {set index 0} {$index < $total} {incr index} {
        lassign $results($key,$index) code result options
        unset results($key,$index)
        if {$code == 1} {
            return -options $options $result
        }
        lappend found $result
    }
    unset running($key)
    unset -nocomplain wake($key)
    return $found
}

proc jobs::task {key index lambda item} {
    variable results
    variable running
    variable wake
    set code [catch {apply $lambda $item} result options]
    set results($key,$index) [list $code $result $options]
    incr running($key) -1
    set wake($key) 1
}
