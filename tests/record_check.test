# Tests of the recorded-run check

source [file join [file dirname [info script]] helpers.tcl]

# One subfolder a run, each with a log of progress and figures
proc write_runs {folder runs {name post.log}} {
    dict for {run figures} $runs {
        file mkdir [file join $folder $run]
        set text "some_script: progress line\n"
        dict for {key value} $figures {
            append text "$key = $value\n"
        }
        helpers::write_text [file join $folder $run $name] $text
    }
    return $folder
}

proc check {folder args} {
    set log post.log
    if {[lindex $args 0] eq "-log"} {
        set log [lindex $args 1]
        set args [lrange $args 2 end]
    }
    helpers::run record_check.tcl $folder $log {*}$args
}

foreach {number first second} {1 0.4 1.3 2 1.3 0.4} {
    test record_check-$number "one missed run fails ($first, $second)" {
        set folder [write_runs [helpers::folder] [dict create ss_cold_sample_1 [list reset_error_mv $first] \
            ff_hot_sample_1 [list reset_error_mv $second]]]
        set result [check $folder "reset_error_mv <= 1"]
        list [dict get $result code] [string match "*1.3 (<= 1) MISSED*" [dict get $result stdout]]
    } {1 1}
}

test record_check-3 "every run met" {
    set folder [write_runs [helpers::folder] {tt {known_error_db -0.4 coarse_shift_db -2.5}} command.log]
    set result [check $folder -log command.log "known_error_db <= 1" "known_error_db >= -1" "abs coarse_shift_db >= 1"]
    list [dict get $result code] [string match "*abs coarse_shift_db = 2.5 (>= 1) met*" [dict get $result stdout]]
} {0 1}

test record_check-4 "a magnitude below its bound fails" {
    set folder [write_runs [helpers::folder] {tt {coarse_shift_db -0.5}}]
    dict get [check $folder "abs coarse_shift_db >= 1"] code
} 1

test record_check-5 "a missing figure fails" {
    set folder [write_runs [helpers::folder] {tt {other_db 0.1}}]
    set result [check $folder "known_error_db <= 1"]
    list [dict get $result code] [string match "*prints no known_error_db*" [dict get $result stderr]]
} {1 1}

test record_check-6 "no logs fail" {
    set result [check [helpers::folder] "known_error_db <= 1"]
    list [dict get $result code] [string match "*no run logs*" [dict get $result stderr]]
} {1 1}

test record_check-7 "a garbled figure fails" {
    set folder [write_runs [helpers::folder] {tt {known_error_db 0.x3}}]
    string match "*not a number*" [dict get [check $folder "known_error_db <= 1"] stderr]
} 1

test record_check-8 "a garbled condition fails" {
    set folder [write_runs [helpers::folder] {tt {known_error_db 0.3}}]
    string match "*cannot read the condition*" [dict get [check $folder "known_error_db < 1"] stderr]
} 1

test record_check-9 "a figure that is not finite fails" {
    set folder [write_runs [helpers::folder] {tt {coarse_shift_db inf}}]
    set result [check $folder "abs coarse_shift_db >= 1"]
    list [dict get $result code] [string match "*not a finite number*" [dict get $result stderr]]
} {1 1}

helpers::finish
