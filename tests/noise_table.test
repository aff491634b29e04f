# Tests of the noise contribution table

source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] helpers_loops.tcl]

set mos m.xcore.xgm.xin_p.msky130_fd_pr__nfet_01v8
set body r.xcore.xgm.xrb_p.rbody
set head r.xcore.xgm.xrb_p.rhead

# Name and value pairs of a MOSFET and of a resistor, with the element's total first
proc mos {name thermal flicker} {
    list [list onoise.$name [expr {hypot($thermal, $flicker)}]] [list onoise.$name.id $thermal] \
        [list onoise.$name.1overf $flicker] [list onoise.$name.rd 0.0] [list onoise.$name.igs 0.0]
}

proc resistor {name thermal} {
    list [list onoise_$name $thermal] [list onoise_${name}_thermal $thermal] [list onoise_${name}_1overf 0.0]
}

# A 'print all' of a one-point noise plot with these element contributions (V/rtHz at the output)
proc write_summary {folder elements {gain 0.5} {frequency 1e6} {total ""}} {
    set lines {}
    set power 0.0
    foreach element $elements {
        lappend lines {*}$element
        set power [expr {$power + [lindex $element 0 1] ** 2}]
    }
    set output [expr {$total eq "" ? sqrt($power) : $total}]
    set lines [concat [list [list frequency $frequency] [list inoise_spectrum [expr {$output / $gain}]]] \
        [lsort -index 0 $lines] [list [list onoise_spectrum $output]]]
    helpers::write_text [file join $folder noise_contributions.txt] \
        [join [lmap line $lines {format "%s = %.10e\n" {*}$line}] ""]
}

# Keep the lines of a file for which the command gives true
proc filter {path command} {
    set kept [lmap line [split [string trimright [helpers::read_text $path] \n] \n] {
        expr {[{*}$command $line] ? $line : [continue]}
    }]
    helpers::write_text $path "[join $kept \n]\n"
}

set elements [list [mos $mos 3e-9 4e-9] [resistor $body 2.4e-9] [resistor $head 0.7e-9] [resistor rinp 1e-9]]

proc table {folder args} {
    helpers::run noise_table.tcl -folder $folder --freq 1e6 {*}$args
}

test noise_table-1 "known contributions" {
    set folder [helpers::folder]
    write_summary $folder $elements
    set found [helpers::figures [table $folder]]
    loops::all [loops::is {[dict keys $found] eq {vn_xcore_xgm_xin_p_nv vn_xcore_xgm_xrb_p_nv vn_rinp_nv}} \
            "figures [dict keys $found]"] \
        [loops::relative [dict get $found vn_xcore_xgm_xin_p_nv] 10.0 1e-6] \
        [loops::relative [dict get $found vn_xcore_xgm_xrb_p_nv] 5.0 1e-6] \
        [loops::relative [dict get $found vn_rinp_nv] 2.0 1e-6]
} ""

foreach {number first second} {2 3e-9 2e-9 3 2e-9 3e-9} {
    test noise_table-$number "the largest comes first in either order ($first, $second)" {
        set folder [helpers::folder]
        write_summary $folder [list [resistor ra $first] [resistor rb $second]] 2.0
        set found [helpers::figures [table $folder]]
        loops::all [loops::is {[dict size $found] == 2} "figures [dict keys $found]"] \
            [loops::relative [lindex [dict values $found] 0] 1.5 1e-6] \
            [loops::relative [lindex [dict values $found] 1] 1.0 1e-6] \
            [loops::is {[lindex [dict keys $found] 0] eq ($first > $second ? "vn_ra_nv" : "vn_rb_nv")} \
                "first [lindex [dict keys $found] 0]"]
    } ""
}

test noise_table-4 "--top limits the table" {
    set folder [helpers::folder]
    write_summary $folder $elements
    dict keys [helpers::figures [table $folder --top 1]]
} vn_xcore_xgm_xin_p_nv

test noise_table-5 "a missing summary fails" {
    helpers::fails [table [helpers::folder]] "noise_contributions.txt"
} ""

foreach {number text} {6 "onoise_rinp = 1.0e-0.9" 7 "onoise_rinp 1.0e-09" 8 "onoise_rinp = nan"} {
    test noise_table-$number "a garbled line fails ($text)" {
        set folder [helpers::folder]
        set path [write_summary $folder $elements]
        set lines [split [string trimright [helpers::read_text $path] \n] \n]
        lset lines 4 $text
        helpers::write_text $path "[join $lines \n]\n"
        helpers::fails [table $folder] "line 5"
    } ""
}

test noise_table-9 "a missing input spectrum fails" {
    set folder [helpers::folder]
    filter [write_summary $folder $elements] {apply {{line} {expr {[string first inoise $line] < 0}}}}
    helpers::fails [table $folder] "inoise_spectrum"
} ""

test noise_table-10 "another frequency fails" {
    set folder [helpers::folder]
    write_summary $folder $elements 0.5 2e6
    helpers::fails [table $folder] "not 1e+06 Hz"
} ""

test noise_table-11 "contributions short of the total fail" {
    set folder [helpers::folder]
    write_summary $folder $elements 0.5 1e6 6e-9
    helpers::fails [table $folder] "add up"
} ""

test noise_table-12 "a summary without contributions fails" {
    set folder [helpers::folder]
    filter [write_summary $folder $elements] \
        {apply {{line} {expr {![string match onoise.* $line] && ![string match onoise_r* $line]}}}}
    helpers::fails [table $folder] "pts_per_summ"
} ""

test noise_table-13 "runs as a command" {
    set folder [helpers::folder]
    write_summary $folder $elements
    dict keys [helpers::figures [table $folder]]
} {vn_xcore_xgm_xin_p_nv vn_xcore_xgm_xrb_p_nv vn_rinp_nv}

helpers::finish
