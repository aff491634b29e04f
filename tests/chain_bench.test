# Tests of the bench runner, its log check and the command benches on a stand-in ngspice

source [file join [file dirname [info script]] helpers.tcl]

set CLEAN "Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 15132
Note: Simulation executed from .control section
"
set env(PATH) [file join $ROOT tests fakes]:$env(PATH)
set DECIMATION_NULLS [dict create 10e6 {0 240n 90 265n} 40e6 $bench::TONE_START]

# Point the stand-in ngspice at a records folder and a log of its starts and ends
proc fake {records args} {
    foreach name {FAKE_NGSPICE_RECORDS FAKE_NGSPICE_LOG FAKE_NGSPICE_SCALE FAKE_NGSPICE_FAIL FAKE_NGSPICE_ERROR} {
        unset -nocomplain ::env($name)
    }
    set ::env(FAKE_NGSPICE_RECORDS) $records
    set ::env(FAKE_NGSPICE_LOG) [file join [helpers::folder] starts.log]
    foreach {name value} $args {
        set ::env(FAKE_NGSPICE_[string toupper $name]) $value
    }
    return $::env(FAKE_NGSPICE_LOG)
}

# Runs in the order they started, the runs that ended, and the most that ran at once
proc starts {log} {
    set started {}
    set ended {}
    set running 0
    set most 0
    if {[file exists $log]} {
        foreach line [split [string trim [helpers::read_text $log]] \n] {
            lassign $line what run
            if {$what eq "start"} {
                lappend started $run
                set most [expr {max($most, [incr running])}]
            } else {
                lappend ended $run
                incr running -1
            }
        }
    }
    return [dict create started $started ended $ended most $most]
}

# Runs in the order that the runner started them, from its progress lines
proc started {stderr} {
    lmap {- run} [regexp -all -inline -line {^chain: (\w+): \S+ V at} $stderr] {set run}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

test chain_bench-1 "a clean log passes" -body {
    bench::log_faults $CLEAN
} -result {}

test chain_bench-2 "an option error fails" -body {
    bench::log_faults "${CLEAN}Error: bad type given for option reltol --\n"
} -result {{Error: bad type given for option reltol --}}

test chain_bench-3 "a stopped co-simulation fails" -body {
    set line "Instance: a.xdut.xseq.alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0."
    expr {[bench::log_faults "$CLEAN$line\n"] eq [list $line]}
} -result 1

test chain_bench-4 "a node named error passes" -body {
    bench::log_faults "${CLEAN}xdut.error_amp_out              0.81\n"
} -result {}

# A deck that the stand-in reads: its stop time and its two records
set DECK "* stand-in\n.control\ntran \$tstep \$tstop 0 \$tmax\nwrdata \$record outd\nwrdata \$residue outd\n.endc\n"

set number 4
foreach {jobs most} {3 3 2 2 {} 6} {
    test chain_bench-[incr number] "runs at most [expr {$jobs eq {} ? {every run} : $jobs}] at once" -body {
        set log [fake [helpers::folder] scale 1e8]
        set folder [helpers::folder]
        set runs [bench::tone_runs $DECIMATION_NULLS]
        bench::simulate $folder $DECK $runs {} $jobs
        set found [starts $log]
        list [dict get $found most] [llength [dict get $found ended]] \
            [lsort [lmap path [glob -directory $folder *.dat] {file tail $path}]] \
            [expr {[lsort [dict get $found started]] eq [lsort [dict keys $runs]]}]
    } -result [list $most 6 {null_0.dat null_10m_0.dat null_10m_90.dat null_90.dat quiet.dat tone_1m.dat} 1]
}

test chain_bench-8 "a failed run stops the set and kills what runs" -body {
    set log [fake [helpers::folder] scale 5e8 fail null_10m_0]
    set folder [helpers::folder]
    set result [failure {bench::simulate $folder $DECK [bench::tone_runs $DECIMATION_NULLS] {} 3}]
    after 1400
    set found [starts $log]
    list $result [lsort [dict get $found started]] [dict get $found ended]
} -result {{1 MEASURE {the null_10m_0 run failed (exit 1); see null_10m_0/null_10m_0.log}} {null_10m_0 quiet tone_1m} {}}

test chain_bench-9 "a fault in a run's log fails it" -body {
    fake [helpers::folder] error null_90
    failure {bench::simulate [helpers::folder] $DECK [bench::tone_runs [dict create 40e6 $bench::TONE_START]] {}}
} -result {1 MEASURE {the null_90 run reported 'Error: bad type given for option reltol --'; see null_90/null_90.log}}

test chain_bench-10 "a run that writes no record fails" -body {
    fake [helpers::folder]
    set deck "* stand-in\n.control\ntran \$tstep \$tstop 0 \$tmax\n.endc\n"
    failure {bench::simulate [helpers::folder] $deck [dict create quiet {0 1e6 240n 1.47e-6 {reltol 1e-3 tstep 25p tmax 125p}}] {}}
} -result {1 MEASURE {the quiet run failed (exit 0); see quiet/quiet.log}}

test chain_bench-11 "a deck value without a setting fails" -body {
    fake [helpers::folder]
    lrange [failure {bench::simulate [helpers::folder] "$DECK\$bank9_p \$other\n" [bench::tone_runs {}] {}}] 0 2
} -result {1 MEASURE {no value for bank9_p, other in benches/chain.sp}}

test chain_bench-12 "the chain's runs stay as they were" -body {
    bench::tone_runs [dict create $bench::FIRST_NULL_TONE $bench::TONE_START]
} -result [dict create \
    quiet [list 0 1e6 240n 1.47e-6 $bench::COARSE] \
    null_0 [list 0.02 40e6 240n 1.47e-6 $bench::COARSE] \
    null_90 [list 0.02 40e6 246.25n 1.47e-6 $bench::COARSE] \
    tone_1m [list 0.02 1e6 240n 2.47e-6 $bench::COARSE]]

set number 12
foreach {value text} {0.54e-6 5.4e-07 1.47e-6 1.47e-06 0.02 0.02 0 0 0.0 0.0 240 240 2.4e2 240.0 1e16 1e+16
        1e15 1000000000000000.0 1e-4 0.0001 9.99e-5 9.99e-05 -2.5e-10 -2.5e-10} {
    test chain_bench-[incr number] "$value is written $text" -body {
        bench::decimal $value
    } -result $text
}

test chain_bench-25 "a value that is no number fails" -body {
    lrange [failure {bench::decimal 1m}] 0 1
} -result {1 MEASURE}

# Netlists and decks of the stand-in runs
set SCHEMATIC [helpers::write_text [file join [helpers::folder] core.spice] \
    "* core\n.subckt bank_array top0_p top0_m\n.ends bank_array\n"]
set EXTRACTED [helpers::write_text [file join [helpers::folder] core_extracted.spice] \
    "* core\n.subckt core a b\nXbank xbank_top0_p a sky130_fd_pr__cap_mim_m3_1\n.ends core\n"]
set HEADER [helpers::write_text [file join [helpers::folder] header.spice] "* tt\n.temp 27\n"]
set env(SIGNOFF_HEADER) $HEADER

test chain_bench-26 "bank nodes of the schematic" -body {
    bench::bank_nodes $SCHEMATIC
} -result {bank0_p xdut.xcore.xbank.top0_p bank0_m xdut.xcore.xbank.top0_m bank4_p xdut.xcore.xbank.top4_p bank4_m xdut.xcore.xbank.top4_m}

test chain_bench-27 "bank nodes of the extracted core" -body {
    dict get [bench::bank_nodes $EXTRACTED] bank4_m
} -result xdut.xcore.xbank_top4_m

test chain_bench-28 "a netlist without banks fails" -body {
    set path [helpers::write_text [file join [helpers::folder] empty.spice] "* nothing\n"]
    lrange [failure {bench::bank_nodes $path}] 0 1
} -result {1 MEASURE}

test chain_bench-29 "includes of project files are written in place" -body {
    set deck [bench::expand benches/chain.sp]
    list [lindex $deck 0] [expr {[lsearch -regexp $deck {(?i)^\s*\.include}] < 0}] \
        [expr {[lsearch -glob $deck "*$ROOT/build/sequencer/sequencer.vvp*"] >= 0}] \
        [expr {[lsearch -glob $deck {*$ROOT*}] < 0}]
} -result {{aitsinc chain: one transient of the whole sampler} 1 1 1}

test chain_bench-30 "the deck takes the header and netlist after its title" -body {
    lrange [split [bench::deck_text /kit/header.spice /cells/core.spice] \n] 0 2
} -result {{aitsinc chain: one transient of the whole sampler} {.include /kit/header.spice} {.include /cells/core.spice}}

# Records of a chain whose 90-degree null is the worse, with its residue record
proc tone {times groups} {
    lmap instant $times {expr {0.9e-3 + 0.156 * cos(2 * acos(-1) * 1e6 * ($instant - 0.11e-6))}}
}

proc level {value} {
    list apply {{value times groups} {lmap instant $times {set value}}} $value
}

proc write {command path args} {
    helpers::write_record [helpers::record $command {*}$args] $path
}

proc chain_records {} {
    set records [helpers::folder]
    write tone [file join $records tone_1m.dat] 2.5e-6
    write [level 0.9e-3] [file join $records quiet.dat]
    write [level 0.93e-3] [file join $records null_0.dat]
    write [level 0.78e-3] [file join $records null_90.dat]
    write [level 0.78e-3] [file join $records null_90_fine.dat] 2.2e-6 200e-9 0.25e-9
    write [level 0.85e-3] [file join $records null_10m_0.dat]
    write [level 0.96e-3] [file join $records null_10m_90.dat]
    lassign [helpers::phase_record 5e-4] time clear_signal clear_gate
    set columns [list $time $clear_signal $clear_gate]
    foreach memory {2e-4 8e-4} {
        lappend columns {*}[lrange [helpers::phase_record $memory -1e-3] 1 2]
    }
    helpers::wrdata [file join $records residue.dat] \
        {time adcd v(adc_clear) bank0 v(xdut.reset_a) bank4 v(xdut.reset_b)} $columns
    return $records
}
set RECORDS [chain_records]

proc depth {residue} {
    expr {20 * log10(0.156 / abs($residue))}
}

proc approx {value expected tolerance} {
    helpers::near [list $value] [list $expected] $tolerance
}

test chain_bench-31 "the chain bench runs its transients, the fine rerun of the worse phase and its post script" -body {
    set log [fake $RECORDS]
    set folder [helpers::folder]
    set env(SIGNOFF_NETLIST) $SCHEMATIC
    set result [helpers::run [file join $ROOT benches chain.tcl] -folder $folder]
    set found [helpers::figures $result]
    set deck [helpers::read_text [file join $folder null_90_fine null_90_fine.sp]]
    list [started [dict get $result stderr]] \
        [approx [dict get $found null_depth_db] [depth 120e-6] 1e-3] \
        [approx [dict get $found reset_residue_pct] 0.08 1e-4] \
        [lrange [split $deck \n] 1 2] \
        [regexp {\nalterparam tone_amp=0.02\nalterparam tone_freq=40e6\nalterparam tone_start=246.25n\n} $deck] \
        [regexp {\noption reltol=1e-4\n} $deck] [regexp {\ntran 12.5p 9.7e-07 0 62.5p\n} $deck] \
        [regexp {\nsave v\(xdut.xcore.xbank.top0_p\) v\(xdut.xcore.xbank.top0_m\) v\(xdut.xcore.xbank.top4_p\)} $deck] \
        [regexp {\nwrdata null_90_fine.dat outd} $deck] \
        [helpers::read_text [file join $folder quiet .spiceinit]] \
        [file exists [file join $folder residue.dat]] \
        [string match "*chain: null residue 30.00 uV at 0 degrees, 120.00 uV at 90 degrees*" [dict get $result stderr]]
} -result [list {tone_1m quiet null_0 null_90 null_90_fine} {} {} [list ".include $HEADER" ".include $SCHEMATIC"] 1 1 1 1 1 \
    "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n" 1 1]

test chain_bench-32 "the chain bench fails with a failed run" -body {
    fake $RECORDS fail null_0
    set env(SIGNOFF_NETLIST) $SCHEMATIC
    helpers::fails [helpers::run [file join $ROOT benches chain.tcl] -folder [helpers::folder]] "the null_0 run failed"
} -result {}

test chain_bench-33 "the chain bench fails without its netlist" -body {
    fake $RECORDS
    unset -nocomplain env(SIGNOFF_NETLIST)
    helpers::fails [helpers::run [file join $ROOT benches chain.tcl] -folder [helpers::folder]] "SIGNOFF_NETLIST is not set"
} -result {}

test chain_bench-34 "the decimation bench runs three at a time, its nulls at their own tones" -body {
    set log [fake $RECORDS scale 1e8]
    set folder [helpers::folder]
    set env(SIGNOFF_NETLIST) $EXTRACTED
    set result [helpers::run [file join $ROOT benches decimation_null.tcl] -folder $folder]
    set found [helpers::figures $result]
    set deck [helpers::read_text [file join $folder null_10m_90 null_10m_90.sp]]
    set first [helpers::read_text [file join $folder null_10m_0 null_10m_0.sp]]
    list [started [dict get $result stderr]] [dict get [starts $log] most] \
        [regexp {\nalterparam tone_freq=10e6\nalterparam tone_start=265n\n} $deck] \
        [regexp {\nalterparam tone_freq=10e6\nalterparam tone_start=240n\n} $first] \
        [regexp {\nsave v\(xdut.xcore.xbank_top0_p\)} $deck] \
        [approx [dict get $found decimation_residue_0_uv] -50 1e-3] \
        [approx [dict get $found decimation_residue_90_uv] 60 1e-3] \
        [approx [dict get $found null_depth_db] [depth 120e-6] 1e-3]
} -result {{tone_1m quiet null_10m_0 null_10m_90 null_0 null_90} 3 1 1 1 {} {} {}}

# Known-answer records: the leak adds its residue to both null phases
proc known_records {} {
    set records [helpers::folder]
    write tone [file join $records tone_1m.dat] 2.5e-6
    foreach prefix {"" coarse_} added {100e-6 200e-6} {
        write [level 0.9e-3] [file join $records ${prefix}quiet.dat]
        write [level 0.92e-3] [file join $records ${prefix}null_0.dat]
        write [level 0.9e-3] [file join $records ${prefix}null_90.dat]
        write [level 1.0e-3] [file join $records ${prefix}leak_quiet.dat]
        write [level [expr {1.02e-3 + $added}]] [file join $records ${prefix}leak_null_0.dat]
        write [level 1.0e-3] [file join $records ${prefix}leak_null_90.dat]
    }
    file mkdir [file join $records parts]
    helpers::write_text [file join $records parts parts.log] "Circuit: parts\nleak_ohm = 995906\nnode_cap_f = 2.25758E-12\n"
    return $records
}

test chain_bench-35 "the known-answer bench runs with and without the leak at both steps" -body {
    set records [known_records]
    set log [fake $records]
    set folder [helpers::folder]
    set env(SIGNOFF_NETLIST) $SCHEMATIC
    set result [helpers::run [file join $ROOT benches known_answer.tcl] -folder $folder]
    set found [helpers::figures $result]
    set leak [helpers::read_text [file join $folder coarse_leak_null_0 coarse_leak_null_0.sp]]
    set plain [helpers::read_text [file join $folder coarse_null_0 coarse_null_0.sp]]
    list [lsort [dict get [starts $log] started]] [started [dict get $result stderr]] \
        [regexp {\nxknown_leak_p out_p vcm vss sky130_fd_pr__res_high_po w=0.35 l=1000\nxknown_leak_m out_m vcm vss sky130_fd_pr__res_high_po w=0.35 l=1000\n.ends aitsinc\n} $leak] \
        [regexp {xknown_leak} $plain] [regexp {\ntran 100p 1.47e-06 0 12.5n\n} $plain] \
        [helpers::read_text [file join $folder parts parts.log]] \
        [approx [dict get $found known_depth_db] [depth 100e-6] 1e-3] \
        [approx [dict get $found coarse_shift_db] [expr {-20 * log10(2)}] 1e-3] \
        [approx [dict get $found own_depth_db] [depth 20e-6] 1e-3] \
        [string match "*chain: leak 0.9959 Mohm, node 2.258 pF*" [dict get $result stderr]]
} -result [list [list {*}{coarse_leak_null_0 coarse_leak_null_90 coarse_leak_quiet coarse_null_0 coarse_null_90
    coarse_quiet leak_null_0 leak_null_90 leak_quiet null_0 null_90 parts quiet tone_1m}] \
    [list {*}{quiet null_0 null_90 tone_1m leak_quiet leak_null_0 leak_null_90 coarse_quiet coarse_null_0 coarse_null_90
    coarse_leak_quiet coarse_leak_null_0 coarse_leak_null_90}] 1 0 1 \
    "Circuit: parts\nleak_ohm = 995906\nnode_cap_f = 2.25758E-12\n" {} {} {} 1]

test chain_bench-36 "the known-answer bench fails when the parts deck prints no capacitance" -body {
    set records [helpers::folder]
    file mkdir [file join $records parts]
    helpers::write_text [file join $records parts parts.log] "leak_ohm = 995906\n"
    fake $records
    set env(SIGNOFF_NETLIST) $SCHEMATIC
    helpers::fails [helpers::run [file join $ROOT benches known_answer.tcl] -folder [helpers::folder]] \
        "the parts deck printed no node_cap_f"
} -result {}

test chain_bench-37 "a co-simulator under a folder with capitals is reached through a lowercase link" -body {
    set place [helpers::folder]
    set image [file join $place Project Build sequencer.vvp]
    file mkdir [file dirname $image]
    helpers::write_text $image "image\n"
    bench::write_deck $place run "* deck\n.model a d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=300p\n.end\n"
    set deck [helpers::read_text [file join $place run.sp]]
    list [string first $image $deck] [regexp {sim_args=\["\./cosim1"\]} $deck] \
        [helpers::read_text [file join $place cosim1]] [file exists [file join $place .spiceinit]]
} -result {-1 1 {image
} 1}

helpers::finish
