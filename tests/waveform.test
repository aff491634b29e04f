# Tests of wrdata reading and sample timing

source [file join [file dirname [info script]] helpers.tcl]

proc tone {times groups} {
    lmap instant $times {expr {0.1 * cos(2 * acos(-1) * 1e6 * $instant) + 2e-3}}
}

set record [helpers::record tone 1.2e-6]
proc shifted {values shift} {
    lmap value $values {expr {$value + $shift}}
}

test waveform-1 "reads the header and rows" {
    set path [helpers::write_record $record [file join [helpers::folder] tone.dat]]
    lassign [waveform::read_table $path 3] names data
    list $names [expr {[llength [lindex $data 0]] == [llength [dict get $record time]]}] \
        [helpers::near [lindex $data 2] [dict get $record gate] 1e-8]
} [list {time v(outd) v(xdut.adc_sample)} 1 ""]

test waveform-2 "reads complex ac columns" {
    set path [helpers::wrdata [file join [helpers::folder] loop.dat] {frequency tloop tloop} \
        {{1e3 1e4 1e5} {0.99996 0.9 0.5} {-6.28e-3 -0.1 -0.5}}]
    lassign [waveform::read_table $path 3] names data
    list $names [lindex $data 2 1]
} {{frequency tloop tloop} -0.1}

test waveform-3 "falling crossings at mid edge" {
    set crossings [waveform::falling_crossings [dict get $record time] [dict get $record gate]]
    helpers::near $crossings [shifted [dict get $record falls] 50e-12] 1e-13
} ""

test waveform-4 "rising crossings at mid edge" {
    set crossings [waveform::rising_crossings [dict get $record time] [dict get $record gate]]
    helpers::near $crossings [shifted [dict get $record rises] 50e-12] 1e-13
} ""

test waveform-5 "a given threshold moves the crossing" {
    set crossings [waveform::falling_crossings [dict get $record time] [dict get $record gate] 0.45]
    helpers::near $crossings [shifted [dict get $record falls] 75e-12] 1e-13
} ""

test waveform-6 "held samples are read after the fall" {
    lassign [waveform::held_samples [dict get $record time] [dict get $record output] \
        [dict get $record gate] 5e-9 0.3e-6] times values
    lassign [helpers::record_after $record 0.3e-6] expected_times expected_values
    list [helpers::near $times $expected_times 1e-13] [helpers::near $values $expected_values 1e-8]
} {{} {}}

test waveform-7 "a read past the record is dropped" {
    lassign [waveform::held_samples [dict get $record time] [dict get $record output] \
        [dict get $record gate] 5e-9] times
    set crossings [dict get $record crossings]
    set last [lindex $crossings end]
    set expected [expr {$last + 5e-9 <= [lindex [dict get $record time] end] ? $last : [lindex $crossings end-1]}]
    expr {abs([lindex $times end] - $expected) < 1e-15}
} 1

test waveform-8 "an instant outside the record fails" {
    set time [dict get $record time]
    list [catch {waveform::value_at $time [dict get $record output] [list [expr {[lindex $time end] + 1e-9}]]} \
        message options] [dict get $options -errorcode] $message
} {1 MEASURE {an instant lies outside the record}}

test waveform-9 "a missing file fails" {
    catch {waveform::read_table [file join [helpers::folder] absent.dat] 3} message
    string match "cannot read*" $message
} 1

test waveform-10 "an empty file fails" {
    set path [helpers::write_text [file join [helpers::folder] empty.dat] ""]
    catch {waveform::read_table $path 3} message
    string match "*empty" $message
} 1

set number 10
foreach {text reason} {
    "1.2e-07  0.0x3  1.8" "not numeric"
    "1.2e-07  0.03" "fields"
    "1.2e-07  nan  1.8" "not finite"
} {
    test waveform-[incr number] "a bad line fails: $reason" {
        set path [helpers::write_record $record [file join [helpers::folder] tone.dat]]
        helpers::garble $path 40 $text
        list [catch {waveform::read_table $path 3} message] [string match "*$reason*" $message]
    } {1 1}
}

test waveform-14 "a missing column fails" {
    set path [helpers::wrdata [file join [helpers::folder] two.dat] {time v(outd)} {{0 1e-9 2e-9} {0 1 2}}]
    list [catch {waveform::read_table $path 3} message] [string match "*columns*" $message]
} {1 1}

test waveform-15 "time running backwards fails" {
    set path [helpers::wrdata [file join [helpers::folder] back.dat] {time v(outd)} {{0 2e-9 1e-9} {0 1 2}}]
    list [catch {waveform::read_transient $path 2} message] [string match "*increase*" $message]
} {1 1}

test waveform-16 "interpolation between two points" {
    waveform::value_at {0 1 3} {0 10 30} {0.5 2 3}
} {5.0 20.0 30.0}

helpers::finish
