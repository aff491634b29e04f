# Crossed-corner report

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval crossed {
    variable figures {
        boost {{pm_ncas_p deg} {pm_ncas_m deg} {pm_pcas_p deg} {pm_pcas_m deg}}
        rout {{rout_100k_mohm Mohm} {rout_100k_min_mohm Mohm} {gout_1m_max_ns nS}}
        noise {{vn_nv nV/rtHz}}
        drivers_timing {{overlap_min_ps ps} {overlap_max_ps ps} {cmfb_gap_ps ps} {phase_errors ""} {reset_errors ""}}
        cmfb {{overshoot_pct %} {decay_ratio ""} {pcs_g_overshoot_pct %} {refresh_charge_pct %}}
        startup {{settle_us us} {gate_error_mv mV} {idle_ma mA}}
    }

    # Budgets of the architecture that feed no row. 250 nS at 1 MHz is 4 Mohm, and the CMFB refresh
    # share must stay below 1% of a bank's charge.
    variable budgets {
        rout_100k_min_mohm {> 4}
        gout_1m_max_ns {< 250}
        overlap_min_ps {>= 100}
        overlap_max_ps {<= 400}
        cmfb_gap_ps {> 0}
        phase_errors {== 0}
        reset_errors {== 0}
        refresh_charge_pct {{magnitude <} 1}
    }

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc crossed::read_lines {path} {
    measure::lines [measure::read_text $path]
}

# Corners and rows of a configuration and every file that it includes, which are named from the
# project's root
proc crossed::read_configuration {path seen_name} {
    upvar 1 $seen_name seen
    set path [measure::clean_path $path]
    if {$path in $seen} {
        measure::fail "$path includes itself"
    }
    lappend seen $path
    set data [toml::parse [join [read_lines $path] \n] $path]

    set corners [dict create]
    foreach corner [toml::items $data corner $path] {
        if {[toml::kind $corner] ne "table" || [toml::find $corner name] eq ""} {
            measure::fail "$path: a corner has no name"
        }
        set corner [toml::plain $corner]
        dict set corners [dict get $corner name] $corner
    }
    set rows [toml::items $data spec $path]
    set include [toml::find $data include]
    set includes {}
    if {$include ne ""} {
        switch -- [toml::kind $include] {
            string {
                set includes [list [toml::plain $include]]
            }
            array {
                set includes [toml::plain $include]
            }
            default {
                measure::fail "$path: include is neither a file nor a list of files"
            }
        }
    }
    foreach name $includes {
        lassign [read_configuration $name seen] more_corners more_rows
        set corners [dict merge $corners $more_corners]
        lappend rows {*}$more_rows
    }
    return [list $corners $rows]
}

# The 'name = value' lines of a small record file
proc crossed::read_assignments {path} {
    set values [dict create]
    set number 0
    foreach line [read_lines $path] {
        incr number
        set equals [string first " = " $line]
        set text [string trim [string range $line [expr {$equals + 3}] end]]
        if {$equals < 0 || ![string is double -strict $text] || [catch {expr {double($text)}} value]
                || abs($value) > 1.7976931348623157e308} {
            measure::fail "$path line $number is not 'name = number': [string range [string trim $line] 0 79]"
        }
        dict set values [string trim [string range $line 0 [expr {$equals - 1}]]] $value
    }
    return $values
}

# Figures, row verdicts, netlist and CPU time of one signoff sim run
proc crossed::read_run {folder bench case} {
    variable figures
    variable number
    set timing [read_assignments [file join $folder $bench.$case.time]]
    foreach name {user_seconds system_seconds exit_status} {
        if {![dict exists $timing $name]} {
            measure::fail "$bench.$case.time has no $name"
        }
    }
    set path [file join $folder $bench.$case.log]
    set lines [read_lines $path]
    set log [file tail $path]

    set result [dict create bench $bench case $case where "" figures {} rows {} netlist "" \
        cpu_seconds [expr {[dict get $timing user_seconds] + [dict get $timing system_seconds]}] \
        exit_status [expr {int([dict get $timing exit_status])}]]
    set line_number 0
    foreach line $lines {
        incr line_number
        set split [string first ": " $line]
        if {[string equal -length [string length "$bench "] "$bench " $line] && $split >= 0 && [dict get $result where] eq ""} {
            dict set result where [string range $line [expr {[string length $bench] + 1}] [expr {$split - 1}]]
            foreach pair [split_text [string range $line [expr {$split + 2}] end] ", "] {
                if {![regexp "^(\\w+)=($number)(?:\\.\\.($number))?\$" [string trim $pair] -> name low high]} {
                    measure::fail "$log line $line_number: cannot read the figure '[string range $pair 0 59]'"
                }
                set value [list [expr {double($low)}]]
                if {$high ne ""} {
                    lappend value [expr {double($high)}]
                }
                dict set result figures $name $value
            }
        } elseif {[regexp {^row (\S+), (\w+) on the (\w+): } $line -> row verdict]} {
            dict set result rows $row $verdict
        } elseif {[regexp {^Not a sign-off\. Schematic of ([^;]+);} $line -> cells]} {
            # signoff lists the cells it simulated as schematics, so a drawn core absent from the list was extracted
            set cells [lmap cell [split $cells ,] {string trim $cell}]
            dict set result netlist [expr {"core" in $cells ? "schematic" : "extracted core"}]
        }
    }

    # A run that stopped early is a miss of its own, listed with its exit status
    if {[dict get $result exit_status] != 0 || [dict get $result where] eq ""} {
        dict set result where ""
        return $result
    }
    if {[dict get $result netlist] eq ""} {
        measure::fail "$log does not say which netlist was simulated"
    }
    foreach entry [dict get $figures $bench] {
        set name [lindex $entry 0]
        if {![dict exists $result figures $name] || [llength [dict get $result figures $name]] != 1} {
            measure::fail "$log has no single value of $name"
        }
    }
    return $result
}

# Split text at every occurrence of a separator string
proc crossed::split_text {text separator} {
    return [split [string map [list $separator \x00] $text] \x00]
}

proc crossed::figure {run_result name} {
    return [lindex [dict get $run_result figures $name] 0]
}

# Bar text and stretch flag of each row, keyed by its BENCH.FIGURE
proc crossed::row_bars {rows} {
    set bars [dict create]
    foreach row $rows {
        if {[toml::kind $row] ne "table" || [toml::find $row name] eq "" || [toml::find $row figure] eq ""} {
            measure::fail "a row of the configuration has no name or figure"
        }
        set row [toml::plain $row]
        set parts {}
        foreach {key words} {min "at least" max "at most"} {
            if {[dict exists $row $key]} {
                set bound [dict get $row $key]
                if {![string is double -strict $bound]} {
                    measure::fail "row [dict get $row name]: $key is not a number"
                }
                lappend parts [format "%s %g" $words $bound]
            }
        }
        set stretch [expr {[dict exists $row stretch] ? [dict get $row stretch] : 0}]
        if {![string is boolean -strict $stretch]} {
            measure::fail "row [dict get $row name]: stretch is neither true nor false"
        }
        dict lappend bars [dict get $row figure] [list [dict get $row name] [join $parts " and "] $stretch]
    }
    return $bars
}

proc crossed::bars_of {bars key} {
    return [expr {[dict exists $bars $key] ? [dict get $bars $key] : {}}]
}

proc crossed::passes {sign value bar} {
    switch -- $sign {
        > { return [expr {$value > $bar}] }
        >= { return [expr {$value >= $bar}] }
        < { return [expr {$value < $bar}] }
        <= { return [expr {$value <= $bar}] }
        == { return [expr {$value == $bar}] }
        "magnitude <" { return [expr {abs($value) < $bar}] }
    }
    error "unknown comparison $sign"
}

# Misses of one run: failed rows (stretch rows aside) and missed budgets
proc crossed::judge {run_result bars} {
    variable figures
    variable budgets
    if {[dict get $run_result where] eq ""} {
        return [list "did not run (exit status [dict get $run_result exit_status])"]
    }
    set misses {}
    set bench [dict get $run_result bench]
    foreach entry [dict get $figures $bench] {
        lassign $entry name unit
        set value [figure $run_result $name]
        foreach bar [bars_of $bars $bench.$name] {
            lassign $bar row text stretch
            if {![dict exists $run_result rows $row]} {
                measure::fail "$bench.[dict get $run_result case]: signoff printed no verdict for row $row"
            }
            set verdict [dict get $run_result rows $row]
            if {$verdict ne "met" && !$stretch} {
                lappend misses [string map {"  " " "} [format "%s = %g %s, row %s %s (%s)" \
                    $name $value $unit $row $verdict $text]]
            }
        }
        if {[dict exists $budgets $name]} {
            lassign [dict get $budgets $name] sign bar
            if {![passes $sign $value $bar]} {
                lappend misses [string map {"  " " "} [format "%s = %g %s, budget %s %g" $name $value $unit $sign $bar]]
            }
        }
    }
    return $misses
}

# Process, supply, temperature and passives of a printed corner such as 'ss_cold temp=85.0'
proc crossed::condition {where corners} {
    set words [regexp -all -inline {\S+} $where]
    set name [lindex $words 0]
    if {![dict exists $corners $name]} {
        measure::fail "corner $name is not in the configuration"
    }
    set corner [dict get $corners $name]
    foreach override [lrange $words 1 end] {
        set equals [string first = $override]
        set key [string range $override 0 [expr {$equals - 1}]]
        set value [string range $override [expr {$equals + 1}] end]
        if {$equals < 0 || $key ni {vdd temp} || ![string is double -strict $value]} {
            measure::fail "cannot read the corner override '$override'"
        }
        dict set corner $key [expr {double($value)}]
    }
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            measure::fail "corner $name has no $key"
        }
    }
    set passives typical
    if {[dict exists $corner res] || [dict exists $corner cap]} {
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        set passives "res $res, cap $cap"
    }
    return [list [dict get $corner process] [format %g [dict get $corner vdd]] [format %g [dict get $corner temp]] \
        $passives $where]
}

proc crossed::simple_table {header rows} {
    set widths {}
    for {set column 0} {$column < [llength [lindex $header 0]]} {incr column} {
        set width 0
        foreach line [concat $header $rows] {
            set width [expr {max($width, [string length [lindex $line $column]])}]
        }
        lappend widths $width
    }
    set border [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $border]
    foreach line $header {
        lappend lines [padded $line $widths]
    }
    lappend lines $border
    foreach line $rows {
        lappend lines [padded $line $widths]
    }
    lappend lines $border
    return $lines
}

proc crossed::padded {line widths} {
    set cells {}
    foreach cell [lrange $line 0 [expr {[llength $widths] - 1}]] width $widths {
        lappend cells [format %-*s $width $cell]
    }
    return [string trimright [join $cells "  "]]
}

proc crossed::bar_text {bench name unit bars} {
    variable budgets
    set texts {}
    foreach bar [bars_of $bars $bench.$name] {
        lassign $bar row text stretch
        set text [string map {"at least" >= "at most" <=} $text]
        lappend texts [expr {$stretch ? "$text $unit (stretch)" : "$text $unit"}]
    }
    if {[dict exists $budgets $name]} {
        lassign [dict get $budgets $name] sign bar
        lappend texts [format "%s %g %s" $sign $bar $unit]
    }
    set text [join [lmap text $texts {string trim [string map {"  " " "} $text]}] ", "]
    return [expr {$text eq "" ? "none" : $text}]
}

proc crossed::stretch_missed {run_result bars} {
    variable figures
    set bench [dict get $run_result bench]
    foreach entry [dict get $figures $bench] {
        foreach bar [bars_of $bars $bench.[lindex $entry 0]] {
            lassign $bar row text stretch
            if {$stretch && !([dict exists $run_result rows $row] && [dict get $run_result rows $row] eq "met")} {
                return 1
            }
        }
    }
    return 0
}

# Commit and changed files of the sweep, which must not change while it runs
proc crossed::tree_text {folder} {
    set before [read_lines [file join $folder tree_before.txt]]
    set after [read_lines [file join $folder tree_after.txt]]
    if {$before ne $after} {
        measure::fail "the circuits or benches changed during the sweep, so its runs mix two trees"
    }
    if {![llength $before] || ![regexp {^[0-9a-f]{40}$} [lindex $before 0]]} {
        measure::fail "tree_before.txt does not start with a commit"
    }
    return [list [lindex $before 0] [lmap line [lrange $before 1 end] {regexp -all -inline {\S+} $line}]]
}

proc crossed::netlist_text {netlists} {
    if {$netlists eq {schematic}} {
        return "Every run simulated the schematic netlists, and no figure here is from an extracted layout."
    }
    if {$netlists eq {{extracted core}}} {
        return "Every run simulated the core as extracted from its layout, with the other blocks as schematics."
    }
    set names [join $netlists {, }]
    return "The runs simulated these netlists: [expr {$names eq {} ? {none} : $names}]."
}

proc crossed::write_report {path command results corners bars commit changes cases} {
    variable figures
    set netlists {}
    foreach result $results {
        if {[dict get $result netlist] ne ""} {
            lappend netlists [dict get $result netlist]
        }
    }
    set lines [list \
        ".. Generated by tools/crossed_report.tcl from the logs of make crossed. Do not edit;" \
        "   rerun make crossed, or regenerate from the last sweep with: $command" \
        "" \
        "Crossed corners" \
        "===============" \
        "" \
        "The locked corners pair slow transistors with a low supply and cold, and fast transistors with" \
        "a high supply and heat. The crossed run takes the short bench of each block to the other" \
        "combinations of the specification's ranges (1.62 to 1.98 V, -40 to 85 C), and to passives at" \
        "the opposite extreme to the transistors. The locked corners are run again beside the crossings," \
        "in the same tree, so that you can compare like with like. No case here is a row of the" \
        "sign-off configuration." \
        "" \
        "Every figure below comes from ``make crossed``, which runs ``signoff sim flow/crossed.toml BENCH``" \
        "once for each bench and case. Each run's deck and logs stay in build/crossed/BENCH.CASE until" \
        "the next sweep." \
        [netlist_text [lsort -unique $netlists]] \
        "" \
        "Cases" \
        "-----" \
        ""]
    set case_rows {}
    foreach case $cases {
        set where ""
        foreach result $results {
            if {[dict get $result case] eq $case && [dict get $result where] ne ""} {
                set where [dict get $result where]
                break
            }
        }
        if {$where ne ""} {
            lappend case_rows [list $case {*}[condition $where $corners]]
        } else {
            lappend case_rows [list $case "" "" "" "" "did not run"]
        }
    }
    lappend lines {*}[simple_table {{case process "vdd (V)" "temp (C)" passives "signoff corner"}} $case_rows]

    lappend lines "" Tree ---- "" \
        "The sweep ran on commit [string range $commit 0 11] with these files changed in the work tree (the last" \
        "column is the start of the file's MD5 sum):" ""
    if {[llength $changes]} {
        set rows [lmap change $changes {concat $change [lrepeat [expr {max(0, 3 - [llength $change])}] ""]}]
        lappend lines {*}[simple_table {{state file md5}} $rows]
    } else {
        lappend lines "No circuit, bench or configuration file differed from the commit."
    }

    lappend lines "" Results ------- "" \
        "Each table gives a bench's figures at every case, the bar under each figure, and the CPU" \
        "time of the whole ``signoff sim`` call (user and system, signoff's own start-up included)." \
        "Rows are judged by signoff, budgets of benches that feed no row by this report. The noise" \
        "row is a stretch row and gates nothing; its figure is an estimate from .noise." ""
    set all_misses {}
    dict for {bench entries} $figures {
        set bench_results {}
        foreach result $results {
            if {[dict get $result bench] eq $bench} {
                lappend bench_results $result
            }
        }
        if {![llength $bench_results]} {
            continue
        }
        set names [lmap entry $entries {lindex $entry 0}]
        set header [list [list case {*}$names result "CPU (s)"] \
            [list bar {*}[lmap entry $entries {bar_text $bench {*}$entry $bars}] "" ""]]
        set rows {}
        foreach result $bench_results {
            set misses [judge $result $bars]
            foreach miss $misses {
                lappend all_misses [list $bench [dict get $result case] $miss]
            }
            set cells [lmap name $names {
                expr {[dict get $result where] ne "" ? [format %.4g [figure $result $name]] : ""}
            }]
            if {[llength $misses]} {
                set verdict missed
            } elseif {[stretch_missed $result $bars]} {
                set verdict "stretch missed"
            } else {
                set verdict met
            }
            lappend rows [list [dict get $result case] {*}$cells $verdict [format %.1f [dict get $result cpu_seconds]]]
        }
        lappend lines $bench [string repeat ~ [string length $bench]] "" {*}[simple_table $header $rows] ""
    }

    set total 0
    foreach result $results {
        set total [expr {$total + [dict get $result cpu_seconds]}]
    }
    lappend lines [format "The %d runs took %.1f CPU minutes in all." [llength $results] [expr {$total / 60.0}]] ""
    lappend lines Misses ------ ""
    if {[llength $all_misses]} {
        lappend lines "These cases miss a bar and stay listed until the circuit is mended:" ""
        foreach entry $all_misses {
            lassign $entry bench case miss
            lappend lines "- $bench at $case: $miss"
        }
    } else {
        lappend lines "Every case met every row and budget."
    }
    lappend lines ""

    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $all_misses
}

proc crossed::main {argv} {
    variable figures
    set options [measure::arguments {{config text} {folder text} {benches words} {cases words} {out text}} $argv]
    measure::no_words $options
    set unknown {}
    foreach bench [dict get $options benches] {
        if {![dict exists $figures $bench]} {
            lappend unknown $bench
        }
    }
    if {[llength $unknown]} {
        measure::fail "no figures are known for bench [join $unknown {, }]"
    }
    set seen {}
    lassign [read_configuration [dict get $options config] seen] corners rows
    set bars [row_bars $rows]
    set folder [measure::clean_path [dict get $options folder]]
    lassign [tree_text $folder] commit changes

    # Read every run before writing anything
    set results {}
    foreach bench [dict get $options benches] {
        foreach case [dict get $options cases] {
            set result [read_run $folder $bench $case]
            set state [expr {[dict get $result where] ne "" ? [dict get $result where] : "did not run"}]
            measure::progress [format "%s %s: %s, %.1f s" $bench $case $state [dict get $result cpu_seconds]]
            lappend results $result
        }
    }

    set out [measure::clean_path [dict get $options out]]
    set command [join [list tclsh tools/crossed_report.tcl {*}$argv] " "]
    set misses [write_report $out $command $results $corners $bars $commit $changes [dict get $options cases]]
    measure::progress "wrote $out, [llength $misses] misses"
    foreach entry $misses {
        lassign $entry bench case miss
        measure::progress "miss: $bench at $case: $miss"
    }
    puts "runs = [llength $results]"
    puts "misses = [llength $misses]"
    flush stdout
    if {[llength $misses]} {
        exit 1
    }
}

# Run as a script, not when the tests source it for its procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {crossed::main $argv}
}
