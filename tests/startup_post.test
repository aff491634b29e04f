# Tests of the startup bench post script

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set names {time vdd rst_n s_cmfb_1 out_p out_m gate_p gate_m vbias_gm supply}
set arguments {--lead 0.5e-9}
set supply 1.8
set ramp 200e-9
set edge 100e-12
set vcm 0.8
set bias 0.7133
set idle 0.3e-3

# Supply ramp, reset, and the window-end common mode settling geometrically after release.
# Options: release, start, ratio, final, gate_errors, gate_left, stop, early_edge.
proc startup_record {args} {
    set record [dict merge {release 603.1e-9 start -0.05 ratio 0.85 final 0.8 gate_errors {0.3e-3 -0.5e-3}
        gate_left "" stop 1.15e-6 early_edge ""} $args]
    dict with record {}
    set edges [loops::arange [expr {$release + 28.6e-9}] [expr {$stop - 1e-9}] $loops::window]
    set samples {}
    for {set index 0} {$index < [llength $edges]} {incr index} {
        lappend samples [expr {$final + $start * $ratio ** $index}]
    }
    if {$gate_left eq ""} {
        set gate_left $gate_errors
    }
    return [dict create release $release edges $edges samples $samples final $final gate_errors $gate_errors \
        gate_left $gate_left stop $stop early_edge $early_edge]
}

proc startup_columns {record} {
    global supply ramp edge vcm bias idle
    dict with record {}
    set lead $loops::lead
    set window $loops::window

    # Build the grid, refined on every edge
    set instants [concat [loops::arange 0 $stop 0.1e-9] [list $ramp $release [expr {$release + $edge}] $stop]]
    foreach at $edges {
        lappend instants [expr {$at - $edge / 2}] [expr {$at + $edge / 2}] [expr {$at - $lead}]
    }
    set time [loops::grid $instants $stop]

    set supply_column [lmap instant $time {expr {$supply * min(1.0, max(0.0, $instant / $ramp))}}]
    set reset [loops::interp $time [list 0.0 $release [expr {$release + $edge}]] [list 0.0 0.0 $supply]]

    # cmfb_1 rises into its reset state at once and changes only on integrate edges
    set phase_times [list 0.0 0.3e-9 [expr {0.3e-9 + $edge}]]
    set phase_values [list 0.0 0.0 $supply]
    set toggles $edges
    if {$early_edge ne ""} {
        set toggles [lsort -real [concat $toggles [list $early_edge [expr {$early_edge + $window}]]]]
    }
    set level $supply
    foreach at $toggles {
        lappend phase_times [expr {$at - $edge / 2}] [expr {$at + $edge / 2}]
        lappend phase_values $level [expr {$supply - $level}]
        set level [expr {$supply - $level}]
    }
    set phase [loops::interp $time $phase_times $phase_values]

    # The common mode follows the ramp, holds at vcm in reset, then ramps across each window to its sample
    set knot_times [list 0.0 $ramp $release]
    set knot_values [list 0.0 $vcm $vcm]
    foreach at $edges value $samples {
        lappend knot_times [expr {$at - $window + 0.2e-9}] [expr {$at - $lead}]
        lappend knot_values $vcm $value
    }
    set common [loops::interp $time $knot_times $knot_values]

    set bias_column [lmap instant $time {expr {$bias * min(1.0, max(0.0, $instant / $ramp))}}]
    set gates {}
    foreach error $gate_errors left $gate_left {
        set offset [loops::interp $time [list 0.0 $release $stop] [list 0.0 $error $left]]
        lappend gates [lmap base $bias_column shift $offset {expr {$base + $shift}}]
    }
    set current [lmap instant $time {expr {$instant > $ramp ? $idle : $idle * $instant / $ramp}}]
    return [list $time $supply_column $reset $phase [lmap value $common {expr {$value + 5e-3}}] \
        [lmap value $common {expr {$value - 5e-3}}] {*}$gates $bias_column $current]
}

proc save {folder record} {
    helpers::wrdata [file join $folder startup.dat] $::names [startup_columns $record]
}

# Settling time by the rule, from the samples after release; the reset level lies in the band
proc settle_us {record} {
    set last_out -1
    set index 0
    foreach value [dict get $record samples] {
        if {abs($value - [dict get $record final]) > 20e-3} {
            set last_out $index
        }
        incr index
    }
    set at [lindex [dict get $record edges] [expr {$last_out + 1}]]
    return [expr {1e6 * ($at - $loops::lead - $::ramp * 0.999)}]
}

proc run_record {record} {
    set folder [helpers::folder]
    save $folder $record
    return [helpers::run startup_post.tcl -folder $folder {*}$::arguments]
}

test startup_post-1 "figures of a start-up" {
    set record [startup_record]
    set found [helpers::figures [run_record $record]]
    loops::all [loops::close [dict get $found settle_us] [settle_us $record] 2e-4] \
        [loops::close [dict get $found gate_error_mv] -0.5 1e-3] \
        [loops::relative [dict get $found idle_ma] [expr {1e3 * $idle}] 1e-4]
} ""

test startup_post-2 "a start-up from above" {
    set record [startup_record start 0.08 ratio 0.8]
    set found [helpers::figures [run_record $record]]
    loops::close [dict get $found settle_us] [settle_us $record] 2e-4
} ""

test startup_post-3 "settled at release reads the ramp" {
    set found [helpers::figures [run_record [startup_record start 0.01]]]
    loops::is {0 <= [dict get $found settle_us] && [dict get $found settle_us] < 0.01} \
        "settle_us [dict get $found settle_us]"
} ""

foreach {number errors} {4 {0.3e-3 -0.5e-3} 5 {-0.5e-3 0.3e-3}} {
    test startup_post-$number "the larger gate error is taken ($errors)" {
        set found [helpers::figures [run_record [startup_record gate_errors $errors]]]
        loops::close [dict get $found gate_error_mv] -0.5 1e-3
    } ""
}

test startup_post-6 "a positive gate error keeps its sign" {
    set found [helpers::figures [run_record [startup_record gate_errors {0.8e-3 -0.2e-3}]]]
    loops::close [dict get $found gate_error_mv] 0.8 1e-3
} ""

test startup_post-7 "an unsettled gate fails" {
    helpers::fails [run_record [startup_record gate_errors {-20e-3 -20e-3} gate_left {-19e-3 -19e-3}]] "from its bias"
} ""

test startup_post-8 "a late release fails" {
    helpers::fails [run_record [startup_record release 753.1e-9 stop 1.3e-6]] "released"
} ""

test startup_post-9 "a sequencer moving before release fails" {
    helpers::fails [run_record [startup_record early_edge 400e-9]] "before release"
} ""

test startup_post-10 "a record too short to settle fails" {
    helpers::fails [run_record [startup_record ratio 0.97]] "from the final common mode"
} ""

test startup_post-11 "a missing file fails" {
    helpers::fails [helpers::run startup_post.tcl -folder [helpers::folder] {*}$arguments] "startup.dat"
} ""

test startup_post-12 "a garbled line fails" {
    set folder [helpers::folder]
    helpers::garble [save $folder [startup_record]] 40 "1.2e-07  1.08  0  1.8  0.4x8  0.48  0.43  0.43  0.43  3e-4"
    helpers::fails [helpers::run startup_post.tcl -folder $folder {*}$arguments] "line 41"
} ""

test startup_post-13 "runs as a command and reports its progress" {
    set result [run_record [startup_record]]
    list [dict keys [helpers::figures $result]] [string match "*rst_n released*" [dict get $result stderr]]
} {{settle_us gate_error_mv idle_ma} 1}

test startup_post-14 "an unset run folder fails" {
    helpers::fails [helpers::run startup_post.tcl {*}$arguments] "SIGNOFF_DIR"
} ""

helpers::finish
