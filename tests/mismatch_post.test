# Tests of the mismatch bench post script

source [file join [file dirname [info script]] helpers.tcl]

set AMP 0.02
set FREQ 1e6
set GAIN 7.8
set ARGUMENTS [list --amp $AMP --freq $FREQ --start 0.2e-6 --delay 5e-9]

proc tone {mismatch offset {frequency ""}} {
    if {$frequency eq ""} {
        set frequency $::FREQ
    }
    list apply {{mismatch offset frequency times groups} {
        lmap instant $times group $groups {
            set angle [expr {2 * acos(-1) * $frequency * ($instant - 0.37e-6)}]
            set sign [expr {$group eq "a" ? 1.0 : -1.0}]
            set output [expr {$::GAIN * $::AMP * (1 + $mismatch * $sign) * cos($angle) + 2e-3 * cos(3 * $angle)}]
            expr {$output + $::GAIN * $offset + 0.3e-3 * $sign}
        }
    }} $mismatch $offset $frequency
}

proc write_tone {folder command args} {
    helpers::write_record [helpers::record $command {*}$args] [file join $folder tone_1m.dat]
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

set number 0
foreach {mismatch offset} {5e-3 2.5e-3 -5e-3 -2.5e-3 1e-3 0.4e-3} {
    test mismatch_post-[incr number] "spur, offset and gain at mismatch $mismatch and offset $offset" -body {
        set folder [helpers::folder]
        write_tone $folder [tone $mismatch $offset]
        set found [helpers::figures [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS]]
        list [approx [dict get $found spur_dbc] [expr {20 * log10(abs($mismatch))}] 1e-3] \
            [helpers::within [dict get $found offset_mv] [expr {1000 * abs($offset)}] 1e-4] \
            [approx [dict get $found gain_db] [expr {20 * log10($GAIN)}] 1e-4]
    } -result {{} 1 {}}
}

test mismatch_post-4 "a partial tone period fails" -body {
    set folder [helpers::folder]
    write_tone $folder [tone 5e-3 1e-3] 1.7e-6
    helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS] "15 samples"
} -result {}

test mismatch_post-5 "a wrong sample spacing fails" -body {
    set folder [helpers::folder]
    write_tone $folder [tone 5e-3 1e-3] 2.2e-6 220e-9
    helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS] spacing
} -result {}

test mismatch_post-6 "a tone on its own spur fails" -body {
    set folder [helpers::folder]
    write_tone $folder [tone 5e-3 1e-3 2.5e6]
    set arguments [lreplace $ARGUMENTS 3 3 2.5e6]
    helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$arguments] "own bin"
} -result {}

test mismatch_post-7 "a missing file fails" -body {
    helpers::fails [helpers::run mismatch_post.tcl -folder [helpers::folder] {*}$ARGUMENTS] tone_1m.dat
} -result {}

set number 7
foreach text {"4.1e-07  1.2e-0.3  1.8" "4.1e-07  nan  1.8" "4.1e-07  1e-3"} {
    test mismatch_post-[incr number] "a bad line fails: $text" -body {
        set folder [helpers::folder]
        write_tone $folder [tone 5e-3 1e-3]
        helpers::garble [file join $folder tone_1m.dat] 40 $text
        helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS] "line 41"
    } -result {}
}

test mismatch_post-11 "a gate without pulses fails" -body {
    set folder [helpers::folder]
    set record [helpers::record [tone 5e-3 1e-3]]
    dict set record gate [lmap value [dict get $record gate] {expr {0.0}}]
    helpers::write_record $record [file join $folder tone_1m.dat]
    helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS] "0 samples"
} -result {}

set number 12
foreach {arguments words} {
    {--amp -0.02 --freq 1e6 --start 0.2e-6 --delay 5e-9} "--amp and --freq must be positive"
    {--amp 0.02 --freq 0 --start 0.2e-6 --delay 5e-9} "--amp and --freq must be positive"
    {--amp 0.02 --freq 1e6 --start 0.2e-6 --delay -5e-9} "--delay must not be negative"
    {--amp 0.02 --freq 1e6 --start 0.2e-6 --delay 5e-9 extra} "unexpected arguments: extra"
    {--amp 0.02 --freq 1e6 --delay 5e-9} "option --start is required"
} {
    test mismatch_post-[incr number] "wrong options fail: $words" -body {
        set folder [helpers::folder]
        write_tone $folder [tone 5e-3 1e-3]
        helpers::fails [helpers::run mismatch_post.tcl -folder $folder {*}$arguments] $words
    } -result {}
}

test mismatch_post-18 "runs as a command" -body {
    set folder [helpers::folder]
    write_tone $folder [tone 5e-3 1e-3]
    dict keys [helpers::figures [helpers::run mismatch_post.tcl -folder $folder {*}$ARGUMENTS]]
} -result {spur_dbc offset_mv gain_db}

helpers::finish
