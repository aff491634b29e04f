# Tests of the reset bench post script

source [file join [file dirname [info script]] helpers.tcl]

set ARGUMENTS [list --release 0.2e-6 --settled 1.0e-6 --delay 5e-9]
set RELEASE 0.2e-6
set TAU 80e-9

# Samples that start first_error away at the release and settle with TAU
proc settling {first_error {group_offset 0.3e-3}} {
    list apply {{first_error group_offset times groups} {
        lmap instant $times group $groups {
            set level [expr {1.1e-3 + ($group eq "a" ? $group_offset : -$group_offset)}]
            expr {$level + $first_error * exp(-max($instant - $::RELEASE, 0.0) / $::TAU)}
        }
    }} $first_error $group_offset
}

proc write_quiet {folder command duration} {
    set record [helpers::record $command $duration]
    helpers::write_record $record [file join $folder quiet.dat]
    return $record
}

set number 0
foreach first_error {2e-3 -0.5e-3} {
    test reset_post-[incr number] "the first sample's error of $first_error V" -body {
        set folder [helpers::folder]
        set record [write_quiet $folder [settling $first_error] 1.6e-6]
        set first [lindex [helpers::record_after $record $RELEASE] 0 0]
        set expected [expr {abs($first_error) * exp(-($first - $RELEASE) / $TAU)}]
        set found [helpers::figures [helpers::run reset_post.tcl -folder $folder {*}$ARGUMENTS]]
        list [helpers::within [dict get $found reset_error_mv] [expr {$expected * 1e3}] 1e-3] \
            [helpers::near [list [dict get $found output_offset_mv]] {1.1} 1e-3]
    } -result {1 {}}
}

test reset_post-3 "a group offset is no reset error" -body {
    set folder [helpers::folder]
    write_quiet $folder [settling 0.0 5e-3] 1.6e-6
    set found [helpers::figures [helpers::run reset_post.tcl -folder $folder {*}$ARGUMENTS]]
    helpers::near [list [dict get $found reset_error_mv]] {0} 1e-6
} -result {}

test reset_post-4 "a short record fails" -body {
    set folder [helpers::folder]
    write_quiet $folder [settling 1e-3] 1.05e-6
    helpers::fails [helpers::run reset_post.tcl -folder $folder {*}$ARGUMENTS] "settled samples"
} -result {}

test reset_post-5 "a missing record fails" -body {
    helpers::fails [helpers::run reset_post.tcl -folder [helpers::folder] {*}$ARGUMENTS] quiet.dat
} -result {}

test reset_post-6 "a garbled record fails" -body {
    set folder [helpers::folder]
    write_quiet $folder [settling 1e-3] 1.6e-6
    helpers::garble [file join $folder quiet.dat]
    helpers::fails [helpers::run reset_post.tcl -folder $folder {*}$ARGUMENTS] "line 41"
} -result {}

helpers::finish
