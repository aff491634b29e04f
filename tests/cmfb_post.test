# Tests of the cmfb bench post script

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set names {time out_p out_m pcs_g s_cmfb_1 cmfb_1_b cmfb_2_b charge_1 charge_2 diff_current step_current}
set arguments {--lead 0.5e-9}

proc save {folder args} {
    helpers::wrdata [file join $folder cmfb.dat] $::names [loops::cmfb_columns {*}$args]
}

proc figures {args} {
    set folder [helpers::folder]
    save $folder {*}$args
    helpers::figures [helpers::run cmfb_post.tcl -folder $folder {*}$::arguments]
}

test cmfb_post-1 "a monotonic recovery reads zero" {
    set found [figures]
    loops::all [loops::is {[dict get $found overshoot_pct] == 0} "overshoot"] \
        [loops::close [dict get $found decay_ratio] 0.9 1e-4] \
        [loops::is {[dict get $found pcs_g_overshoot_pct] == 0} "pcs_g overshoot"] \
        [loops::relative [dict get $found refresh_charge_pct] [loops::share 0.4e-15] 1e-3]
} ""

foreach {number ratio recovery} {2 -0.5 0.05 3 -0.25 0.05 4 -0.5 -0.05} {
    test cmfb_post-$number "a ringing recovery reads its overshoot (ratio $ratio, recovery $recovery)" {
        set found [figures ratio $ratio recovery $recovery]
        loops::all [loops::close [dict get $found overshoot_pct] [expr {100 * abs($ratio)}] 0.05] \
            [loops::close [dict get $found decay_ratio] $ratio 1e-4]
    } ""
}

test cmfb_post-5 "pcs_g overshoot" {
    set found [figures gate_ratio -0.4]
    loops::all [loops::is {[dict get $found overshoot_pct] == 0} "overshoot"] \
        [loops::close [dict get $found pcs_g_overshoot_pct] 40 0.05]
} ""

foreach {number charges} {6 {0.4e-15 0.5e-15} 7 {0.5e-15 0.4e-15}} {
    test cmfb_post-$number "the larger refresh charge is taken ($charges)" {
        set found [figures charges $charges]
        loops::relative [dict get $found refresh_charge_pct] [loops::share 0.5e-15] 1e-3
    } ""
}

test cmfb_post-8 "a negative refresh charge keeps its sign" {
    set found [figures charges {-0.4e-15 -0.2e-15}]
    loops::relative [dict get $found refresh_charge_pct] [loops::share -0.4e-15] 1e-3
} ""

test cmfb_post-9 "a slow recovery reads its asymptote" {
    set found [figures ratio 0.97]
    loops::all [loops::is {[dict get $found overshoot_pct] == 0} "overshoot"] \
        [loops::close [dict get $found decay_ratio] 0.97 1e-4]
} ""

test cmfb_post-10 "a common mode that keeps moving away reads a failing figure" {
    # First effect 25 mV, furthest 75 mV: 200% past the first window
    set found [figures settled 0.87 recovery -0.05 ratio 0.9]
    set expected [expr {200 * (1 - 0.9 ** ($loops::edges - $loops::step_window - 1))}]
    loops::all [loops::relative [dict get $found overshoot_pct] $expected 1e-3] \
        [loops::is {[dict get $found overshoot_pct] > 15} "overshoot below 15%"] \
        [loops::close [dict get $found decay_ratio] 0.9 1e-3]
} ""

test cmfb_post-11 "a loop that corrects inside the window reads zero" {
    # The window-end common mode moves once at the step and stays there
    set found [figures settled 0.81 recovery 0.0]
    loops::all [loops::is {[dict get $found overshoot_pct] == 0} "overshoot"] \
        [loops::is {[dict get $found decay_ratio] == 0} "decay ratio"] \
        [loops::relative [dict get $found refresh_charge_pct] [loops::share 0.4e-15] 1e-3]
} ""

test cmfb_post-12 "a large refresh charge is read whatever the loop does" {
    set found [figures settled 0.81 recovery 0.0 charges {25e-15 25e-15}]
    loops::all [loops::relative [dict get $found refresh_charge_pct] [loops::share 25e-15] 1e-3] \
        [loops::is {[dict get $found refresh_charge_pct] > 50} "share below 50%"]
} ""

test cmfb_post-13 "a missing step fails" {
    set folder [helpers::folder]
    save $folder step_current 0.0
    helpers::fails [helpers::run cmfb_post.tcl -folder $folder {*}$arguments] "no common-mode step"
} ""

test cmfb_post-14 "a missing file fails" {
    helpers::fails [helpers::run cmfb_post.tcl -folder [helpers::folder] {*}$arguments] "cmfb.dat"
} ""

test cmfb_post-15 "a garbled line fails" {
    set folder [helpers::folder]
    helpers::garble [save $folder] 40 "1.2e-07  0.8  0.8  0.5x9  1.8  0  1.8  0  0  2e-06  0"
    helpers::fails [helpers::run cmfb_post.tcl -folder $folder {*}$arguments] "line 41"
} ""

test cmfb_post-16 "runs as a command and reports its progress" {
    set folder [helpers::folder]
    save $folder
    set result [helpers::run cmfb_post.tcl -folder $folder {*}$arguments]
    list [dict keys [helpers::figures $result]] [string match "*integrate edges*" [dict get $result stderr]]
} {{refresh_charge_pct overshoot_pct decay_ratio pcs_g_overshoot_pct} 1}

test cmfb_post-17 "an unset run folder fails" {
    helpers::fails [helpers::run cmfb_post.tcl {*}$arguments] "SIGNOFF_DIR"
} ""

helpers::finish
