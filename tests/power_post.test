# Tests of the supply power script

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set clock 6.25e-9
set baseline -500e-6
set spike -2.5e-3
set spike_width 200e-12

# Supply current on a jittered grid, refined on every clock edge
proc write_power {folder current {duration 2e-6} {seed 3}} {
    expr {srand($seed)}
    set count [expr {int($duration / 1e-9)}]
    set instants [list 0.0 $duration]
    for {set index 0} {$index < $count} {incr index} {
        lappend instants [expr {$index * 1e-9 + 0.5e-9 * rand()}]
    }
    set edges [loops::arange 1e-9 $duration $::clock]
    foreach edge $edges {
        lappend instants $edge [expr {$edge + $::spike_width / 2}] [expr {$edge + $::spike_width}]
    }
    set time [loops::grid $instants $duration]
    helpers::wrdata [file join $folder power.dat] {time i(vdd)} [list $time [$current $time $edges]]
}

# A triangular spike on every clock edge over a steady baseline
proc clock_spikes {time edges} {
    set knot_times {}
    set knot_values {}
    foreach edge $edges {
        lappend knot_times $edge [expr {$edge + $::spike_width / 2}] [expr {$edge + $::spike_width}]
        lappend knot_values $::baseline $::spike $::baseline
    }
    loops::interp $time $knot_times $knot_values
}

proc ramp {time edges} {
    lmap instant $time {expr {-(100e-6 + 400e-6 * $instant / 2e-6)}}
}

foreach {number iref} {1 10e-6 2 0.0} {
    test power_post-$number "the power of clock spikes (iref $iref)" {
        set folder [helpers::folder]
        write_power $folder clock_spikes
        set found [helpers::figures [helpers::run power_post.tcl -folder $folder \
            --vdd 1.8 --iref $iref --from 400e-9 --to 1400e-9]]
        set spikes [expr {160 * 0.5 * $spike_width * ($baseline - $spike) / 1000e-9}]
        loops::relative [dict get $found total_mw] [expr {1.8 * (-$baseline + $spikes + $iref) * 1000}] 1e-6
    } ""
}

test power_post-3 "a window between grid points" {
    set folder [helpers::folder]
    write_power $folder ramp
    set begin 0.3234e-6
    set end 1.7777e-6
    set found [helpers::figures [helpers::run power_post.tcl -folder $folder \
        --vdd 1.62 --iref 10e-6 --from $begin --to $end]]
    set delivered [expr {100e-6 + 400e-6 * ($begin + $end) / 2 / 2e-6}]
    loops::relative [dict get $found total_mw] [expr {1.62 * ($delivered + 10e-6) * 1000}] 1e-5
} ""

foreach {number begin end} {4 -1e-9 1e-6 5 0.5e-6 2.1e-6 6 1e-6 1e-6 7 1.2e-6 0.4e-6} {
    test power_post-$number "a window outside the record fails ($begin to $end)" {
        set folder [helpers::folder]
        write_power $folder clock_spikes
        helpers::fails [helpers::run power_post.tcl -folder $folder \
            --vdd 1.8 --iref 10e-6 --from=$begin --to=$end] "window"
    } ""
}

test power_post-8 "a missing file fails" {
    helpers::fails [helpers::run power_post.tcl -folder [helpers::folder] \
        --vdd 1.8 --iref 10e-6 --from 0 --to 1e-6] "power.dat"
} ""

test power_post-9 "a garbled line fails" {
    set folder [helpers::folder]
    helpers::garble [write_power $folder clock_spikes] 40 "5.1e-08  -5.0e-04e"
    helpers::fails [helpers::run power_post.tcl -folder $folder \
        --vdd 1.8 --iref 10e-6 --from 0 --to 1e-6] "line 41"
} ""

test power_post-10 "runs as a command" {
    set folder [helpers::folder]
    write_power $folder clock_spikes
    dict keys [helpers::figures [helpers::run power_post.tcl -folder $folder \
        --vdd 1.8 --iref 10e-6 --from 400e-9 --to 1400e-9]]
} total_mw

helpers::finish
