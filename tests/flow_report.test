# Tests of the routed sequencer report

source [file join [file dirname [info script]] helpers.tcl]

set cases [file join $ROOT tests cases]
set config_text {LIBERTY_DIR = $(PDK_ROOT)/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/slow.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/fast.lib
}

proc case {name} {
    helpers::read_text [file join $::cases $name]
}

# The failure of a script as a code and whether its message holds every word
proc failure {script args} {
    set code [catch {uplevel 1 $script} message options]
    set found 1
    foreach word $args {
        if {[string first $word $message] < 0} {
            set found 0
        }
    }
    list $code [dict get $options -errorcode] $found
}

proc corner_report {corner setup hold {antennas 0}} {
    set lines [list "corner $corner" "setup_slack_ns $setup" "hold_slack_ns $hold" "antenna_violations $antennas"]
    set index 0
    foreach output $sequencer_flow::outputs {
        foreach edge {rise fall} {
            lappend lines "arrival $output $edge [expr {1 + $index / 100.0}]"
        }
        incr index
    }
    sequencer_flow::read_corner "[join $lines \n]\n" $corner
}

# A work folder with the flow's outputs, a configuration and a stand-in for OpenROAD
proc flow_folder {base {drc flow_drc.rpt}} {
    set work [file join $base work]
    set results [file join $work results $sequencer_flow::stage]
    set reports [file join $work reports $sequencer_flow::stage]
    file mkdir $results $reports
    helpers::write_text [file join $results 6_final.odb] "odb\n"
    helpers::write_text [file join $results 6_final.spef] "spef\n"
    if {$drc ne ""} {
        file copy [file join $::cases $drc] [file join $reports 5_route_drc.rpt]
    }
    helpers::write_text [file join $base config.mk] $::config_text
    file mkdir [file join $base pdk lib]
    foreach corner {slow fast} {
        helpers::write_text [file join $base pdk lib $corner.lib] "library (cells) {}\n"
    }
    helpers::write_text [file join $base constraint.sdc] "create_clock -period 6.25 \[get_ports clk\]\n"

    # Copy the case report of the corner being timed
    file mkdir [file join $base bin]
    set fake [helpers::write_text [file join $base bin openroad] \
        "#!/bin/sh\ncp \"$::cases/flow_\$FLOW_CORNER.rpt\" \"\$FLOW_REPORT\"\n"]
    file attributes $fake -permissions 0755
    return $work
}

# Run the report with the stand-in first on the path. Only the two variables are put back,
# because unsetting the whole env array would cut it loose from the environment of later runs.
proc run_bench {base work} {
    set path $::env(PATH)
    set kit [array get ::env PDK_ROOT]
    set ::env(PATH) "[file join $base bin]:$path"
    set ::env(PDK_ROOT) [file join $base pdk]
    try {
        return [helpers::run flow_report.tcl $work --config [file join $base config.mk] \
            --sdc [file join $base constraint.sdc]]
    } finally {
        set ::env(PATH) $path
        unset ::env(PDK_ROOT)
        array set ::env $kit
    }
}

# Known answer

test flow_report-1 "the known answer from the cases" {
    set reports [dict create]
    foreach corner {slow fast} {
        dict set reports $corner [sequencer_flow::read_corner [case flow_$corner.rpt] $corner]
    }
    set violations [sequencer_flow::count_route_violations [case flow_drc.rpt]]
    list [sequencer_flow::summarise $reports $violations] \
        [dict get $reports slow arrivals {integrate[0] rise}] [dict get $reports fast arrivals {integrate[7] fall}]
} {{setup_slack_ns 0.8726 hold_slack_ns 0.2421 route_violations 2} 2.023 0.5259}

test flow_report-2 "the bench prints its figures and writes the arrivals" {
    set base [helpers::folder]
    set work [flow_folder $base]
    set result [run_bench $base $work]
    set path [file join $work integrate_arrivals.csv]
    set channel [open $path rb]
    set raw [read $channel]
    close $channel
    set rows [split [string trimright [string map {\r\n \n} $raw] \n] \n]
    list [helpers::figures $result] \
        [string match "*slow integrate\\\[0\\\]: rise 2.0230 ns, fall 1.5002 ns*" [dict get $result stderr]] \
        [llength $rows] [lindex $rows 0] [lindex $rows 1] [lindex $rows 18] [lindex $rows 20] \
        [expr {[regexp -all \r\n $raw] == [regexp -all \n $raw]}]
} [list {setup_slack_ns 0.8726 hold_slack_ns 0.2421 route_violations 2} 1 21 corner,output,rise_ns,fall_ns \
    slow,integrate\[0\],2.0230,1.5002 fast,integrate\[7\],0.4983,0.5259 fast,cmfb_2,0.4951,0.5226 1]

test flow_report-3 "a clean route report counts zero" {
    sequencer_flow::count_route_violations ""
} 0

# Worst of the corners, either corner worse

foreach {number slow fast setup hold} {
    4 {0.30 0.90} {1.20 0.10} 0.30 0.10
    5 {1.20 0.10} {0.30 0.90} 0.30 0.10
    6 {-0.25 0.40} {0.50 -0.05} -0.25 -0.05
    7 {0.50 -0.05} {-0.25 0.40} -0.25 -0.05
} {
    test flow_report-$number "the worst slack of either corner ($slow, $fast)" {
        set reports [dict create slow [corner_report slow {*}$slow] fast [corner_report fast {*}$fast]]
        set figures [sequencer_flow::summarise $reports 0]
        list [expr {[dict get $figures setup_slack_ns] == $setup}] [expr {[dict get $figures hold_slack_ns] == $hold}]
    } {1 1}
}

foreach {number slow fast} {8 3 0 9 0 3} {
    test flow_report-$number "antenna violations add to the route violations ($slow, $fast)" {
        set reports [dict create slow [corner_report slow 1 1 $slow] fast [corner_report fast 1 1 $fast]]
        dict get [sequencer_flow::summarise $reports 2] route_violations
    } 5
}

test flow_report-10 "the Liberty file of each corner" {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /kit
    set config [helpers::write_text [file join [helpers::folder] config.mk] $config_text]
    set files [sequencer_flow::liberty_files $config]
    unset env(PDK_ROOT)
    array set env $saved
    set files
} {slow /kit/lib/slow.lib fast /kit/lib/fast.lib}

test flow_report-11 "the project's configuration names both corners" {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /kit
    set files [sequencer_flow::liberty_files [file join $ROOT flow sequencer config.mk]]
    unset env(PDK_ROOT)
    array set env $saved
    list [string match *__ss_n40C_1v60.lib [dict get $files slow]] [string match *__ff_n40C_1v95.lib [dict get $files fast]]
} {1 1}

# Missing and garbled inputs

test flow_report-12 "missing flow outputs fail" {
    set base [helpers::folder]
    helpers::fails [run_bench $base [flow_folder $base ""]] "5_route_drc.rpt is missing" "make sequencer-flow"
} ""

test flow_report-13 "an empty work folder fails" {
    set base [helpers::folder]
    flow_folder $base
    helpers::fails [run_bench $base [file join $base nothing]] "6_final.odb is missing"
} ""

test flow_report-14 "a missing Liberty file fails" {
    set base [helpers::folder]
    set work [flow_folder $base]
    file delete [file join $base pdk lib fast.lib]
    helpers::fails [run_bench $base $work] "fast.lib is missing"
} ""

test flow_report-15 "an OpenROAD failure fails" {
    set base [helpers::folder]
    set work [flow_folder $base]
    helpers::write_text [file join $base bin openroad] "#!/bin/sh\nexit 3\n"
    helpers::fails [run_bench $base $work] "status 3 at the slow corner"
} ""

test flow_report-16 "a garbled corner report fails" {
    set base [helpers::folder]
    set work [flow_folder $base]
    set garbled [file join $base cases]
    file copy $cases $garbled
    helpers::write_text [file join $garbled flow_fast.rpt] \
        [string map {"hold_slack_ns 0.2421" "hold_slack_ns 0.24x1"} [helpers::read_text [file join $garbled flow_fast.rpt]]]
    set fake [file join $base bin openroad]
    helpers::write_text $fake [string map [list $cases $garbled] [helpers::read_text $fake]]
    helpers::fails [run_bench $base $work] "hold_slack_ns" "not a number"
} ""

foreach {number old new words} {
    17 "setup_slack_ns 0.8726" "setup_slack_ns 1e+30" "no path for setup_slack_ns"
    18 "hold_slack_ns 0.8179\n" "" "no hold_slack_ns"
    19 "arrival integrate\[5\] fall 1.5921\n" "" "integrate\[5\] fall"
    20 "corner slow" "corner fast" "for the corner 'fast'"
    21 "arrival integrate\[3\] rise" "arrival integrate\[3\] up" "not understood"
    22 "antenna_violations 0" "antenna_violations" "not understood"
    23 "antenna_violations 0" "antenna_violations 0.5" "0.5 antenna violations"
} {
    test flow_report-$number "an incomplete corner report fails ($words)" {
        set text [case flow_slow.rpt]
        list [expr {[string first $old $text] >= 0}] \
            {*}[failure {sequencer_flow::read_corner [string map [list $old $new] $text] slow} $words]
    } {1 1 MEASURE 1}
}

foreach {number text} [list 24 "violation type: Short\n\tsrcs: net:clk\n" \
    25 "violation type: Short\n\tsrcs: net:clk\n\tbbox = (1, 2) - (3, 4) on Layer met1\nSegmentation fault\n"] {
    test flow_report-$number "a garbled route report fails" {
        lrange [failure {sequencer_flow::count_route_violations $text}] 0 1
    } {1 MEASURE}
}

test flow_report-26 "a configuration without the fast corner fails" {
    set saved [array get env PDK_ROOT]
    set env(PDK_ROOT) /kit
    set config [helpers::write_text [file join [helpers::folder] config.mk] \
        [string map {"export FAST_LIB_FILES" "# FAST_LIB_FILES"} $config_text]]
    set outcome [failure {sequencer_flow::liberty_files $config} FAST_LIB_FILES]
    unset env(PDK_ROOT)
    array set env $saved
    set outcome
} {1 MEASURE 1}

helpers::finish
