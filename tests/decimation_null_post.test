# Tests of the decimation null post script

source [file join [file dirname [info script]] helpers.tcl]

set AMP 0.02
set TONE 0.156
set START 0.2e-6
set QUIET 0.9e-3
set ARGUMENTS [list --amp $AMP --freq 1e6 --start $START --delay 5e-9 --null 10e6]
set FIGURES [list decimation_null_db decimation_null_any_phase_db decimation_residue_0_uv \
    decimation_residue_90_uv null_depth_db null_depth_any_phase_db]
set FIRST {0 20e-6 90 -35e-6}

proc level {value} {
    list apply {{value times groups} {lmap instant $times {set value}}} $value
}

proc tone {times groups} {
    lmap instant $times {expr {$::QUIET + $::TONE * cos(2 * acos(-1) * 1e6 * ($instant - 0.11e-6))}}
}

proc write {command path args} {
    helpers::write_record [helpers::record $command {*}$args] $path
}

# Records whose residues against the tone-free run are decimation at 10 MHz and first at 40 MHz
proc write_runs {folder decimation first} {
    variable cache
    if {![info exists cache]} {
        set cache [helpers::folder]
        write tone [file join $cache tone_1m.dat] 3.2e-6
        write [level $::QUIET] [file join $cache quiet.dat]
    }
    file copy -force [file join $cache tone_1m.dat] [file join $cache quiet.dat] $folder
    foreach phase {0 90} {
        write [level [expr {$::QUIET + [dict get $decimation $phase]}]] [file join $folder null_10m_$phase.dat]
        write [level [expr {$::QUIET + [dict get $first $phase]}]] [file join $folder null_$phase.dat]
    }
}

proc depth {residue} {
    expr {20 * log10($::TONE / abs($residue))}
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

proc run_post {folder args} {
    helpers::run decimation_null_post.tcl -folder $folder {*}$args
}

set number 0
foreach {residue_0 residue_90} {30e-6 -80e-6 -80e-6 30e-6} {
    test decimation_null_post-[incr number] "figures of both nulls, residues $residue_0 and $residue_90" -body {
        set folder [helpers::folder]
        write_runs $folder [dict create 0 $residue_0 90 $residue_90] $FIRST
        set found [helpers::figures [run_post $folder {*}$ARGUMENTS]]
        list [approx [dict get $found decimation_null_db] [depth 80e-6] 1e-3] \
            [approx [dict get $found decimation_null_any_phase_db] [depth [expr {hypot(30e-6, 80e-6)}]] 1e-3] \
            [approx [dict get $found decimation_residue_0_uv] [expr {$residue_0 * 1e6}] 1e-3] \
            [approx [dict get $found decimation_residue_90_uv] [expr {$residue_90 * 1e6}] 1e-3] \
            [approx [dict get $found null_depth_db] [depth 35e-6] 1e-3] \
            [approx [dict get $found null_depth_any_phase_db] [depth [expr {hypot(20e-6, 35e-6)}]] 1e-3]
    } -result {{} {} {} {} {} {}}
}

test decimation_null_post-3 "a residue at thirty degrees gives the worst phase" -body {
    set folder [helpers::folder]
    set residue 100e-6
    set angle [expr {acos(-1) / 6}]
    write_runs $folder [dict create 0 [expr {$residue * cos($angle)}] 90 [expr {-$residue * sin($angle)}]] $FIRST
    set found [helpers::figures [run_post $folder {*}$ARGUMENTS]]
    list [approx [dict get $found decimation_null_any_phase_db] [depth $residue] 1e-3] \
        [approx [dict get $found decimation_null_db] [depth [expr {$residue * cos($angle)}]] 1e-3]
} -result {{} {}}

test decimation_null_post-4 "a doubled residue lowers the depth by six dB" -body {
    set folder [helpers::folder]
    write_runs $folder {0 30e-6 90 -80e-6} $FIRST
    set found [helpers::figures [run_post $folder {*}$ARGUMENTS]]
    write_runs $folder {0 60e-6 90 -160e-6} $FIRST
    set doubled [helpers::figures [run_post $folder {*}$ARGUMENTS]]
    set checks {}
    foreach name {decimation_null_db decimation_null_any_phase_db} {
        lappend checks [approx [expr {[dict get $found $name] - [dict get $doubled $name]}] [expr {20 * log10(2)}] 1e-3]
    }
    lappend checks [approx [dict get $doubled null_depth_db] [dict get $found null_depth_db] 1e-6]
} -result {{} {} {}}

test decimation_null_post-5 "a null equal to the tone-free run fails" -body {
    set folder [helpers::folder]
    write_runs $folder {0 30e-6 90 0.0} $FIRST
    helpers::fails [run_post $folder {*}$ARGUMENTS] "null depth at 90 degrees"
} -result {}

set number 5
foreach name {quiet tone_1m null_10m_0 null_10m_90 null_0 null_90} {
    test decimation_null_post-[incr number] "a missing $name record fails" -body {
        set folder [helpers::folder]
        write_runs $folder {0 30e-6 90 -80e-6} $FIRST
        file delete [file join $folder $name.dat]
        helpers::fails [run_post $folder {*}$ARGUMENTS] $name.dat
    } -result {}
}

test decimation_null_post-12 "a garbled line fails" -body {
    set folder [helpers::folder]
    write_runs $folder {0 30e-6 90 -80e-6} $FIRST
    helpers::garble [file join $folder null_10m_90.dat]
    helpers::fails [run_post $folder {*}$ARGUMENTS] "null_10m_90.dat line 41"
} -result {}

test decimation_null_post-13 "shifted sample times fail" -body {
    set folder [helpers::folder]
    write_runs $folder {0 30e-6 90 -80e-6} $FIRST
    set record [helpers::record [level [expr {$QUIET + 30e-6}]]]
    dict set record time [lmap instant [dict get $record time] {expr {$instant + 2e-9}}]
    helpers::write_record $record [file join $folder null_10m_0.dat]
    helpers::fails [run_post $folder {*}$ARGUMENTS] null_10m_0.dat "ns away"
} -result {}

set number 13
foreach {frequency words} {15e6 "no multiple" 40e6 "no decimation null" 80e6 "no decimation null"} {
    test decimation_null_post-[incr number] "a frequency of $frequency Hz off a decimation null fails" -body {
        set folder [helpers::folder]
        write_runs $folder {0 30e-6 90 -80e-6} $FIRST
        helpers::fails [run_post $folder {*}[lreplace $ARGUMENTS end end $frequency]] $words
    } -result {}
}

test decimation_null_post-17 "an unset run folder fails" -body {
    helpers::fails [helpers::run decimation_null_post.tcl {*}$ARGUMENTS] SIGNOFF_DIR
} -result {}

test decimation_null_post-18 "runs as a command" -body {
    set folder [helpers::folder]
    write_runs $folder {0 30e-6 90 -80e-6} $FIRST
    set result [run_post $folder {*}$ARGUMENTS]
    list [expr {[dict keys [helpers::figures $result]] eq $FIGURES}] [string match "*10 MHz: residue*" [dict get $result stderr]]
} -result {1 1}

set number 18
foreach {frequency phase name} {40e6 0 null_0 40e6 90 null_90 10e6 90 null_10m_90 30e6 0 null_30m_0} {
    test decimation_null_post-[incr number] "the record of $frequency Hz at $phase degrees is $name" -body {
        nulls::null_name $frequency $phase
    } -result $name
}

set number 22
foreach {frequency phase} {25e6 0 0.0 0 10e6 45} {
    test decimation_null_post-[incr number] "no record name for $frequency Hz at $phase degrees" -body {
        list [catch {nulls::null_name $frequency $phase} message options] [dict get $options -errorcode]
    } -result {1 MEASURE}
}

helpers::finish
