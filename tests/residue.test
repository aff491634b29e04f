# Tests of the reset and clear memory measure

source [file join [file dirname [info script]] helpers.tcl]

proc measured_memory {args} {
    residue::memory_pct {*}[helpers::phase_record {*}$args]
}

test residue-1 "a known memory" -body {
    helpers::within [measured_memory 2e-3] 0.2 1e-3
} -result 1

test residue-2 "a negative memory reads its size" -body {
    helpers::within [measured_memory -5e-3] 0.5 1e-3
} -result 1

set number 2
foreach size {1e-3 4e-3} {
    test residue-[incr number] "an offset is no memory ($size)" -body {
        set first [measured_memory $size 0]
        set second [measured_memory $size 5e-3]
        list [helpers::within $first $second 1e-6] [helpers::within $first [expr {100 * $size}] 1e-3]
    } -result {1 1}
}

test residue-5 "too few phases fail" -body {
    list [catch {measured_memory 1e-3 0.4e-3 3} message] [string match "*whole phases*" $message]
} -result {1 1}

test residue-6 "a constant signal fails" -body {
    lassign [helpers::phase_record 1e-3] time - gate
    list [catch {residue::memory_pct $time [lrepeat [llength $time] 0.8] $gate} message] \
        [string match "*do not vary*" $message]
} -result {1 1}

helpers::finish
