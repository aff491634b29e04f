# Tests of the refresh bench post script

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set arguments {--lead 0.5e-9}

# A refresh record: the cmfb record's phases, charges and current, with no step, cut at until
proc save {folder {until ""} args} {
    set columns [loops::cmfb_columns step_current 0.0 {*}$args]
    set time [lindex $columns 0]
    set count [llength $time]
    if {$until ne ""} {
        set count 0
        foreach instant $time {
            if {$instant > $until} {
                break
            }
            incr count
        }
    }
    set kept [lmap index {0 4 5 6 7 8 9} {lrange [lindex $columns $index] 0 [expr {$count - 1}]}]
    helpers::wrdata [file join $folder refresh.dat] {time s_cmfb_1 cmfb_1_b cmfb_2_b charge_1 charge_2 diff_current} $kept
}

proc figures {args} {
    set folder [helpers::folder]
    save $folder "" {*}$args
    helpers::figures [helpers::run refresh_post.tcl -folder $folder {*}$::arguments]
}

foreach {number charges} {1 {0.4e-15 0.5e-15} 2 {0.5e-15 0.4e-15}} {
    test refresh_post-$number "the larger refresh charge is taken ($charges)" {
        loops::relative [dict get [figures charges $charges] refresh_charge_pct] [loops::share 0.5e-15] 1e-3
    } ""
}

test refresh_post-3 "a large refresh charge" {
    loops::relative [dict get [figures charges {25e-15 25e-15}] refresh_charge_pct] [loops::share 25e-15] 1e-3
} ""

test refresh_post-4 "a negative refresh charge keeps its sign" {
    loops::relative [dict get [figures charges {-0.4e-15 -0.2e-15}] refresh_charge_pct] [loops::share -0.4e-15] 1e-3
} ""

test refresh_post-5 "a record too short fails" {
    # Cut a nanosecond after the fifth edge, so that no window after the first three hands over inside it
    set folder [helpers::folder]
    save $folder [expr {$loops::first_edge + 4 * $loops::window + 1e-9}]
    helpers::fails [helpers::run refresh_post.tcl -folder $folder {*}$arguments] "at least 2 are needed"
} ""

test refresh_post-6 "a missing file fails" {
    helpers::fails [helpers::run refresh_post.tcl -folder [helpers::folder] {*}$arguments] "refresh.dat"
} ""

test refresh_post-7 "a garbled line fails" {
    set folder [helpers::folder]
    helpers::garble [save $folder] 40 "1.2e-07  1.8  0  1.8  0.4x9  0  2e-06"
    helpers::fails [helpers::run refresh_post.tcl -folder $folder {*}$arguments] "line 41"
} ""

helpers::finish
