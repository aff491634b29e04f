# Tests of the decimation null summary

source [file join [file dirname [info script]] helpers.tcl]

set figures {decimation_null_db decimation_null_any_phase_db decimation_residue_0_uv
    decimation_residue_90_uv null_depth_db null_depth_any_phase_db}
set netlists {extracted schematic}
set corners {tt ss_cold}

# Distinct figures for every run, so that a run read in another's place shows
proc values {netlist corner} {
    set base [expr {[dict get {extracted 59.0 schematic 95.0} $netlist] + [dict get {tt 0.25 ss_cold -3.5} $corner]}]
    set result [dict create]
    set index 0
    foreach name $::figures {
        dict set result $name [expr {$base + $index}]
        incr index
    }
    return $result
}

# Status files and command logs of every run; status maps a netlist to its exit status, and
# figures a netlist and corner pair to the figures its log prints
proc write_runs {folder {status {}} {figures {}}} {
    foreach netlist $::netlists {
        set code [expr {[dict exists $status $netlist] ? [dict get $status $netlist] : 0}]
        helpers::write_text [file join $folder $netlist.status] \
            "user_seconds = 1500.2\nsystem_seconds = 20.1\nexit_status = $code\n"
        foreach corner $::corners {
            set place [file join $folder $netlist spec decimation_null $corner]
            file mkdir $place
            set key [list $netlist $corner]
            set found [expr {[dict exists $figures $key] ? [dict get $figures $key] : [values $netlist $corner]}]
            set text "chain: quiet: done\ndecimation_null_post: 10 MHz: residue\n"
            dict for {name value} $found {
                append text "$name = $value\n"
            }
            helpers::write_text [file join $place command.log] $text
        }
    }
    return $folder
}

proc summarise {folder} {
    set out [file join $folder summary.csv]
    list [helpers::run decimation_summary.tcl $folder --netlists {*}$::netlists --corners {*}$::corners --out $out] $out
}

test decimation_summary-1 "a summary of every run" {
    lassign [summarise [write_runs [helpers::folder]]] result out
    set lines [split [string trimright [helpers::read_text $out] \n] \n]
    set expected {}
    foreach netlist $netlists {
        foreach corner $corners {
            dict for {name value} [values $netlist $corner] {
                lappend expected [format "%s,%s,%s,%.6g" $netlist $corner $name $value]
            }
        }
    }
    list [dict get $result code] [lindex $lines 0] [expr {[lrange $lines 1 end] eq $expected}] \
        [expr {"extracted,ss_cold,decimation_null_any_phase_db,56.5" in $lines}] \
        [string match "*wrote 24 figures*" [dict get $result stdout]]
} {0 netlist,corner,figure,value 1 1 1}

foreach {number netlist} {2 extracted 3 schematic} {
    test decimation_summary-$number "a failed sim fails ($netlist)" {
        lassign [summarise [write_runs [helpers::folder] [list $netlist 1]]] result out
        list [dict get $result code] [string match "*$netlist netlist exited with 1*" [dict get $result stderr]] \
            [file exists $out]
    } {1 1 0}
}

test decimation_summary-4 "a missing figure fails" {
    set changed [dict remove [values schematic ss_cold] decimation_residue_90_uv]
    lassign [summarise [write_runs [helpers::folder] {} [list {schematic ss_cold} $changed]]] result out
    list [dict get $result code] [string match "*prints no decimation_residue_90_uv*" [dict get $result stderr]] \
        [file exists $out]
} {1 1 0}

foreach {number text} {5 5x9 6 nan 7 "59.1 dB"} {
    test decimation_summary-$number "a garbled figure fails ($text)" {
        set changed [dict replace [values extracted tt] decimation_null_db $text]
        lassign [summarise [write_runs [helpers::folder] {} [list {extracted tt} $changed]]] result
        list [dict get $result code] [string match "*decimation_null_db*" [dict get $result stderr]]
    } {1 1}
}

test decimation_summary-8 "a missing log fails" {
    set folder [write_runs [helpers::folder]]
    file delete [file join $folder extracted spec decimation_null ss_cold command.log]
    lassign [summarise $folder] result
    list [dict get $result code] [string match "*cannot read*" [dict get $result stderr]]
} {1 1}

foreach {number text} [list 9 "" 10 "exit_status = 0\nexit_status = 0\n" 11 "exit_status = none\n"] {
    test decimation_summary-$number "a garbled status fails ([string map {\n |} $text])" {
        set folder [write_runs [helpers::folder]]
        helpers::write_text [file join $folder schematic.status] $text
        lassign [summarise $folder] result
        list [dict get $result code] [string match "*exit_status*" [dict get $result stderr]]
    } {1 1}
}

test decimation_summary-12 "a failed summary removes the old one" {
    set folder [write_runs [helpers::folder]]
    set first [dict get [lindex [summarise $folder] 0] code]
    file delete [file join $folder schematic.status]
    lassign [summarise $folder] result out
    list $first [dict get $result code] [file exists $out]
} {0 1 0}

helpers::finish
