# Tests of the measurement plumbing

source [file join [file dirname [info script]] helpers.tcl]

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

test measure-1 "a finite number is read" {
    measure::finite_number " 1e-3 " "the step"
} 0.001

test measure-2 "text that is no number fails and names what it was" {
    failure {measure::finite_number 1m "the step"}
} {1 MEASURE {the step is not a number: '1m'}}

test measure-3 "an infinite number fails" {
    lindex [failure {measure::finite_number -inf "the step"}] 2
} {the step is not finite: '-inf'}

test measure-4 "decibels of a ratio" {
    format %.6f [measure::decibels 10.0 1.0 gain]
} 20.000000

test measure-5 "decibels of a zero fail" {
    lrange [failure {measure::decibels 0.0 1.0 gain}] 0 1
} {1 MEASURE}

test measure-6 "options are read with their kinds and defaults" {
    set parsed [measure::arguments {{amp number} {label text none} {fine flag}} \
        {--amp 0.02 extra --fine --label=tt}]
    list [dict get $parsed amp] [dict get $parsed label] [dict get $parsed fine] [dict get $parsed words]
} {0.02 tt 1 extra}

test measure-7 "a missing required option fails" {
    lindex [failure {measure::arguments {{amp number}} {}}] 2
} {option --amp is required}

test measure-8 "an unknown option fails" {
    lindex [failure {measure::arguments {{amp number}} {--amp 1 --ampp 2}}] 2
} {unknown option --ampp}

test measure-9 "an option's garbled number fails" {
    lindex [failure {measure::arguments {{amp number}} {--amp 2x}}] 2
} {--amp is not a number: '2x'}

test measure-13 "a list option gathers every value it is given" {
    dict get [measure::arguments {{corner list} {jobs number 4}} {--corner tt=a --jobs 2 --corner ss=b}] corner
} {tt=a ss=b}

test measure-14 "a required list option must come once at least" {
    lindex [failure {measure::arguments {{corner list}} {}}] 2
} {option --corner is required}

set SPEC {{config text} {core-run text ""} {jobs number 2} {names words} {plots flag}}

test measure-15 "values, empty defaults, many words and flags" {
    set parsed [measure::arguments $SPEC {--config c.toml --names a b c --plots --jobs=3}]
    lmap key {config core-run jobs names plots words} {dict get $parsed $key}
} {c.toml {} 3.0 {a b c} 1 {}}

test measure-16 "a words option needs a word" {
    lindex [failure {measure::arguments $SPEC {--config c --names --plots}}] 2
} {option --names needs at least one value}

test measure-17 "a stray word is refused where a script takes none" {
    lindex [failure {measure::no_words [measure::arguments $SPEC {--config c --names a --jobs 2 extra}]}] 2
} {unexpected argument 'extra'}

test measure-18 "a flag takes no value" {
    lindex [failure {measure::arguments $SPEC {--config c --names a --plots=1}}] 2
} {option --plots takes no value}

test measure-19 "an option row of another shape is refused" {
    catch {measure::arguments {{config}} {}} message
    set message
} {option row 'config' is not {name kind} or {name kind default}}

set script [helpers::write_text [file join [helpers::folder] figure.tcl] {
    lappend auto_path [file join $::env(MEASURE_ROOT) tools measure]
    package require measure
    measure::run {
        set folder [measure::run_folder]
        measure::emit gain_db [lindex $argv 0]
    }
}]
set env(MEASURE_ROOT) $ROOT

test measure-10 "a script prints its figure in six digits" {
    helpers::figures [helpers::run $script -folder [helpers::folder] 16.123456789]
} {gain_db 16.1235}

test measure-11 "a script fails without its run folder" {
    helpers::fails [helpers::run $script 1.0] "SIGNOFF_DIR is not set"
} ""

test measure-12 "a figure that is not finite fails its script" {
    helpers::fails [helpers::run $script -folder [helpers::folder] nan] "gain_db is not a finite number"
} ""

helpers::finish
