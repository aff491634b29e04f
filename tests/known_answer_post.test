# Tests of the known-answer post script

source [file join [file dirname [info script]] helpers.tcl]

set AMP 0.02
set TONE 0.156
set START 0.2e-6
set LEAK_OHM 1e6
set NODE_CAP 2.25e-12
set OWN {0 30e-6 90 -40e-6}

proc arguments {{leak_ohm ""} {node_cap ""}} {
    if {$leak_ohm eq ""} {
        set leak_ohm $::LEAK_OHM
    }
    if {$node_cap eq ""} {
        set node_cap $::NODE_CAP
    }
    list --amp $::AMP --freq 1e6 --start $::START --delay 5e-9 --leak-ohm $leak_ohm --node-cap $node_cap
}

proc level {value} {
    list apply {{value times groups} {lmap instant $times {set value}}} $value
}

proc write {command path} {
    helpers::write_record [helpers::record $command] $path
}

# Records that every case shares are made once and copied
proc cached {value folder name} {
    variable cache
    if {![info exists cache($value)]} {
        set cache($value) [file join [helpers::folder] level.dat]
        write [level $value] $cache($value)
    }
    file copy -force $cache($value) [file join $folder $name]
}

# Null records whose residues are own without the leak and own + leak with it, by phase
proc write_runs {folder own leak coarse_leak {coarse_own ""}} {
    if {$coarse_own eq ""} {
        set coarse_own $own
    }
    write {apply {{times groups} {lmap instant $times {expr {$::TONE * cos(2 * acos(-1) * 1e6 * $instant)}}}}} \
        [file join $folder tone_1m.dat]
    foreach prefix {"" coarse_} added [list $leak $coarse_leak] residues [list $own $coarse_own] {
        cached 1e-3 $folder ${prefix}quiet.dat
        cached 1.2e-3 $folder ${prefix}leak_quiet.dat
        foreach phase {0 90} {
            write [level [expr {1e-3 + [dict get $residues $phase]}]] [file join $folder ${prefix}null_$phase.dat]
            write [level [expr {1.2e-3 + [dict get $residues $phase] + [dict get $added $phase]}]] \
                [file join $folder ${prefix}leak_null_$phase.dat]
        }
    }
}

proc expected {} {
    expr {20 * log10(2 * acos(-1) * 40e6 * $::LEAK_OHM * $::NODE_CAP)}
}

proc residue_for {depth} {
    expr {$::TONE / 10 ** ($depth / 20)}
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

proc run_post {folder args} {
    helpers::run known_answer_post.tcl -folder $folder {*}$args
}

set number 0
foreach angle {30 120} {
    test known_answer_post-[incr number] "a known leak at $angle degrees reads its depth" -body {
        set folder [helpers::folder]
        set size [residue_for [expected]]
        set radians [expr {$angle * acos(-1) / 180}]
        set leak [dict create 0 [expr {$size * cos($radians)}] 90 [expr {-$size * sin($radians)}]]
        write_runs $folder {0 40e-6 90 -25e-6} $leak [dict map {phase value} $leak {expr {2 * $value}}]
        set found [helpers::figures [run_post $folder {*}[arguments]]]
        list [approx [dict get $found expected_depth_db] 55.05 0.01] \
            [approx [dict get $found known_depth_db] [expected] 1e-3] \
            [approx [dict get $found known_error_db] 0 1e-3] \
            [approx [dict get $found coarse_shift_db] [expr {-20 * log10(2)}] 1e-3]
    } -result {{} {} {} {}}
}

test known_answer_post-3 "a doubled capacitance moves the expected depth" -body {
    set folder [helpers::folder]
    set leak [dict create 0 [residue_for [expected]] 90 0.0]
    write_runs $folder $OWN $leak $leak
    set found [helpers::figures [run_post $folder {*}[arguments "" [expr {2 * $NODE_CAP}]]]]
    approx [dict get $found known_error_db] [expr {-20 * log10(2)}] 1e-3
} -result {}

test known_answer_post-4 "the own residue is subtracted" -body {
    set folder [helpers::folder]
    set size [residue_for [expected]]
    set leak [dict create 0 0.0 90 $size]
    write_runs $folder [dict create 0 [expr {5 * $size}] 90 [expr {-3 * $size}]] $leak $leak
    approx [dict get [helpers::figures [run_post $folder {*}[arguments]]] known_depth_db] [expected] 1e-3
} -result {}

test known_answer_post-5 "a missing leak record fails" -body {
    set folder [helpers::folder]
    write_runs $folder $OWN {0 1e-4 90 1e-4} {0 1e-4 90 1e-4}
    file delete [file join $folder leak_null_90.dat]
    helpers::fails [run_post $folder {*}[arguments]] leak_null_90.dat
} -result {}

test known_answer_post-6 "a garbled record fails" -body {
    set folder [helpers::folder]
    write_runs $folder $OWN {0 1e-4 90 1e-4} {0 1e-4 90 1e-4}
    helpers::garble [file join $folder coarse_leak_quiet.dat]
    helpers::fails [run_post $folder {*}[arguments]] "line 41"
} -result {}

test known_answer_post-7 "a zero capacitance fails" -body {
    set folder [helpers::folder]
    write_runs $folder $OWN {0 1e-4 90 1e-4} {0 1e-4 90 1e-4}
    helpers::fails [run_post $folder {*}[arguments "" 0]] "must be positive"
} -result {}

test known_answer_post-8 "the coarse step moves the own depth" -body {
    set folder [helpers::folder]
    set leak [dict create 0 [residue_for [expected]] 90 0.0]
    write_runs $folder {0 3e-6 90 -4e-6} $leak $leak {0 6e-6 90 -8e-6}
    set found [helpers::figures [run_post $folder {*}[arguments]]]
    list [approx [dict get $found own_depth_db] [expr {20 * log10($TONE / 5e-6)}] 1e-3] \
        [approx [dict get $found coarse_own_shift_db] [expr {-20 * log10(2)}] 1e-3] \
        [approx [dict get $found coarse_shift_db] 0 1e-3]
} -result {{} {} {}}

helpers::finish
