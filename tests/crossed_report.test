# Tests of the crossed-corner report

source [file join [file dirname [info script]] helpers.tcl]

set CONFIG {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "boost_ncas_p"
figure = "boost.pm_ncas_p"
min = 55

[[spec]]
name = "noise"
figure = "noise.vn_nv"
max = 10
stretch = true
}

set CASES {tt tt ss_hot "ss_cold temp=85.0"}
set COMMIT 920af3cf69f4675e7b34d698c216931ddc12025f
set BOOST {pm_ncas_p 78.2 ugf_ncas_p_mhz 30.1 pm_ncas_m 78.2 pm_pcas_p 70.6 pm_pcas_m 70.6}
set DRIVERS {overlap_min_ps 199 overlap_max_ps 206 cmfb_gap_ps 247 phase_errors 0 reset_errors 0}

# One signoff sim log and its time file; no figures stands for a run that stopped early
proc write_run {folder bench case figures {rows {}} {status 0} {seconds {4.5 0.25}} {schematic "bias, core"}} {
    set where [dict get $::CASES $case]
    set lines {}
    if {$figures ne "none"} {
        set pairs [join [lmap {name value} $figures {string cat $name = $value}] ", "]
        lappend lines "$bench $where: vsup=1.62, t_on=1.2e-07..5.0e-07, $pairs"
        foreach {name verdict} $rows {
            lappend lines "row $name, $verdict on the schematic: 1 deg (at least 55) at $where"
        }
        lappend lines "Not a sign-off. Schematic of $schematic; runs in build/signoff/crossed.sim.x/spec"
    }
    helpers::write_text [file join $folder $bench.$case.log] "[join $lines \n]\n"
    helpers::write_text [file join $folder $bench.$case.time] \
        "user_seconds = [lindex $seconds 0]\nsystem_seconds = [lindex $seconds 1]\nexit_status = $status\n"
}

proc sweep {base args} {
    set options [dict merge {verdicts {met met} noise 12.0 overlap {199 206} crashed 0 schematic "bias, core"} $args]
    set folder [file join $base crossed]
    file mkdir $folder
    set tree "$::COMMIT\nM spice/bank_array.spice 42a176cc1299\n"
    helpers::write_text [file join $folder tree_before.txt] $tree
    helpers::write_text [file join $folder tree_after.txt] $tree
    foreach case [dict keys $::CASES] verdict [dict get $options verdicts] {
        write_run $folder boost $case $::BOOST [list boost_ncas_p $verdict] 0 {4.5 0.25} [dict get $options schematic]
        set noise [dict get $options noise]
        write_run $folder noise $case [list vn_nv $noise] [list noise [expr {$noise > 10 ? "missed" : "met"}]]
        set drivers $::DRIVERS
        if {$case eq "ss_hot"} {
            lassign [dict get $options overlap] low high
            dict set drivers overlap_min_ps $low
            dict set drivers overlap_max_ps $high
        }
        if {[dict get $options crashed] && $case eq "ss_hot"} {
            write_run $folder drivers_timing $case none {} 1
        } else {
            write_run $folder drivers_timing $case $drivers
        }
    }
    helpers::write_text [file join $base crossed.toml] $::CONFIG
    return $folder
}

proc report {base folder {benches {boost noise drivers_timing}}} {
    helpers::run crossed_report.tcl --config [file join $base crossed.toml] --folder $folder \
        --benches {*}$benches --cases {*}[dict keys $::CASES] --out [file join $base crossed.rst]
}

proc report_text {base} {
    helpers::read_text [file join $base crossed.rst]
}

test crossed-1 "every case met" {
    set base [helpers::folder]
    set result [report $base [sweep $base]]
    set text [report_text $base]
    set line [lsearch -inline [split $text \n] "ss_hot *"]
    regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> case process vdd temp rest
    list [helpers::figures $result] [list $case $process $vdd $temp $rest] \
        [string match "*stretch missed*" $text] [string match "*920af3cf69f4*" $text] \
        [string match "*spice/bank_array.spice*" $text] [string match "*Every case met every row and budget.*" $text] \
        [string match "*4.8*" $text] [string match "*Every run simulated the schematic netlists*" $text]
} {{runs 6 misses 0} {ss_hot ss 1.62 85 {res high, cap high  ss_cold temp=85.0}} 1 1 1 1 1 1}

test crossed-2 "the extracted core is named" {
    set base [helpers::folder]
    report $base [sweep $base schematic bias]
    string match "*The runs simulated these netlists: extracted core, schematic.*" [report_text $base]
} 1

foreach {overlap figure} {
    {90 206} "overlap_min_ps = 90 ps, budget >= 100"
    {199 420} "overlap_max_ps = 420 ps, budget <= 400"
} {
    test crossed-3-[join $overlap -] "an overlap outside its budget is listed: $overlap" {
        set base [helpers::folder]
        set result [report $base [sweep $base overlap $overlap]]
        list [dict get $result code] [string match "*misses = 1*" [dict get $result stdout]] \
            [string match "*\n- drivers_timing at ss_hot: $figure\n*" [report_text $base]]
    } {1 1 1}
}

foreach {verdicts case} {{missed met} tt {met missed} ss_hot} {
    test crossed-4-$case "a missed row is listed at $case" {
        set base [helpers::folder]
        set result [report $base [sweep $base verdicts $verdicts]]
        set text [report_text $base]
        list [dict get $result code] \
            [string match "*- boost at $case: pm_ncas_p = 78.2 deg, row boost_ncas_p missed (at least 55)*" $text] \
            [string match "*noise at*" $text]
    } {1 1 0}
}

test crossed-5 "a crashed run is listed" {
    set base [helpers::folder]
    set result [report $base [sweep $base crashed 1]]
    list [dict get $result code] \
        [string match "*- drivers_timing at ss_hot: did not run (exit status 1)*" [report_text $base]]
} {1 1}

test crossed-6 "a missing log fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    file delete [file join $folder noise.tt.log]
    list [helpers::fails [report $base $folder] noise.tt.log] [file exists [file join $base crossed.rst]]
} {{} 0}

test crossed-7 "a garbled figure fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    set path [file join $folder boost.ss_hot.log]
    helpers::write_text $path [string map {pm_pcas_p=70.6 pm_pcas_p=7O.6} [helpers::read_text $path]]
    helpers::fails [report $base $folder] "line 1"
} ""

test crossed-8 "a missing verdict fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    set path [file join $folder boost.tt.log]
    set kept [lsearch -all -inline -not -glob [split [string trimright [helpers::read_text $path] \n] \n] row*]
    helpers::write_text $path "[join $kept \n]\n"
    helpers::fails [report $base $folder] "no verdict"
} ""

test crossed-9 "a tree that changed during the sweep fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    helpers::write_text [file join $folder tree_after.txt] "$COMMIT\nM spice/bank_array.spice 0f0f0f0f0f0f\n"
    helpers::fails [report $base $folder] "changed during the sweep"
} ""

test crossed-10 "the refresh share budget reads its magnitude" {
    set base [helpers::folder]
    set folder [sweep $base]
    set cmfb {overshoot_pct 0 decay_ratio 0.9 pcs_g_overshoot_pct 0}
    write_run $folder cmfb tt [dict merge $cmfb {refresh_charge_pct 0.7}]
    write_run $folder cmfb ss_hot [dict merge $cmfb {refresh_charge_pct -1.4}]
    set result [report $base $folder cmfb]
    set text [report_text $base]
    list [dict get $result code] [string match "*misses = 1*" [dict get $result stdout]] \
        [string match "*cmfb at ss_hot: refresh_charge_pct = -1.4 %, budget magnitude < 1*" $text] \
        [string match "*cmfb at tt*" $text]
} {1 1 1 0}

test crossed-11 "a configuration that includes itself fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    set path [file join $base crossed.toml]
    helpers::write_text $path "include = \"$path\"\n$CONFIG"
    helpers::fails [report $base $folder] "crossed.toml includes itself"
} ""

test crossed-12 "a garbled time file fails" {
    set base [helpers::folder]
    set folder [sweep $base]
    helpers::write_text [file join $folder noise.ss_hot.time] "user_seconds = 4.5\nsystem_seconds = 0.2x5\nexit_status = 0\n"
    helpers::fails [report $base $folder] "noise.ss_hot.time line 2 is not 'name = number'"
} ""

helpers::finish
