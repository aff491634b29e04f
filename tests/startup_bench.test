# Tests of the startup bench and its search for the gm gates

source [file join [file dirname [info script]] helpers.tcl]

set CASES [file join $ROOT tests cases]
set env(PATH) [file join $ROOT tests fakes]:$env(PATH)
set env(SIGNOFF_HEADER) [helpers::write_text [file join [helpers::folder] header.spice] "* tt\n"]

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

test startup_bench-1 "gates of the schematic" -body {
    bench::gate_nets [file join $CASES startup_gates_schematic.spice]
} -result {gate_p xdut.xcore.xgm.gate_p gate_m xdut.xcore.xgm.gate_m}

test startup_bench-2 "gates of the extracted core" -body {
    bench::gate_nets [file join $CASES startup_gates_extracted.spice]
} -result {gate_m xdut.xcore.a_10728_n8166# gate_p xdut.xcore.a_10728_7734#}

test startup_bench-3 "a netlist without gates fails" -body {
    set lines [split [helpers::read_text [file join $CASES startup_gates_extracted.spice]] \n]
    set path [helpers::write_text [file join [helpers::folder] core.spice] \
        [join [lsearch -all -inline -not -glob $lines X198*] \n]]
    set result [failure {bench::gate_nets $path}]
    list [lrange $result 0 1] [string match "*exactly one gm gate*" [lindex $result 2]]
} -result {{1 MEASURE} 1}

proc fake {records args} {
    foreach name {FAKE_NGSPICE_RECORDS FAKE_NGSPICE_FAIL FAKE_NGSPICE_ERROR FAKE_NGSPICE_LOG FAKE_NGSPICE_SCALE} {
        unset -nocomplain ::env($name)
    }
    set ::env(FAKE_NGSPICE_RECORDS) $records
    foreach {name value} $args {
        set ::env(FAKE_NGSPICE_[string toupper $name]) $value
    }
}

test startup_bench-4 "the deck probes the gates and a failed run stops the bench" -body {
    fake [helpers::folder] fail startup
    set folder [helpers::folder]
    set env(SIGNOFF_NETLIST) [file join $CASES startup_gates_schematic.spice]
    set result [helpers::run [file join $ROOT benches startup.tcl] -folder $folder]
    set deck [helpers::read_text [file join $folder startup.sp]]
    list [helpers::fails $result "the run failed (exit 1); see startup.log"] \
        [regexp {\nsave v\(vdd\) v\(rst_n\) v\(xdut.s_cmfb_1\) v\(xdut.out_p\) v\(xdut.out_m\) v\(xdut.xcore.xgm.gate_p\) v\(xdut.xcore.xgm.gate_m\) } $deck] \
        [string first {$gate} $deck] [lrange [split $deck \n] 1 2] \
        [file exists [file join $folder .spiceinit]] \
        [string match "*startup: gm gates xdut.xcore.xgm.gate_p, xdut.xcore.xgm.gate_m*" [dict get $result stderr]]
} -result [list {} 1 -1 [list ".include $env(SIGNOFF_HEADER)" ".include [file join $CASES startup_gates_schematic.spice]"] 1 1]

test startup_bench-5 "a fault in the log fails the bench" -body {
    fake [helpers::folder] error startup
    set env(SIGNOFF_NETLIST) [file join $CASES startup_gates_schematic.spice]
    helpers::fails [helpers::run [file join $ROOT benches startup.tcl] -folder [helpers::folder]] \
        "the run reported 'Error: bad type given for option reltol --'; see startup.log"
} -result {}

test startup_bench-6 "a run without its record fails the bench" -body {
    set records [helpers::folder]
    helpers::write_text [file join $records startup.dat] ""
    fake $records
    set env(SIGNOFF_NETLIST) [file join $CASES startup_gates_schematic.spice]
    helpers::fails [helpers::run [file join $ROOT benches startup.tcl] -folder [helpers::folder]] \
        "the run failed (exit 0)"
} -result {}

helpers::finish
