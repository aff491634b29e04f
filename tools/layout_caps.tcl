# Integrate-line, bank, switching-line and gm-output capacitances of the extracted core

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set LINES {}
foreach suffix {"" _b} {
    for {set bank 0} {$bank < 8} {incr bank} {
        lappend LINES int$bank$suffix
    }
}
set SWITCHING [concat $LINES {share_a share_a_b share_b share_b_b reset_a reset_a_b reset_b reset_b_b}]
set BANKS 16
set GM_OUTPUT {p out_p m out_m}
set SHARE_BUS {p outp m outm}
set GROUPS {a {0 1 2 3} b {4 5 6 7}}

proc ff {farads} {
    format %.3f [expr {$farads * 1e15}]
}

proc is_bank {net} {
    regexp {xbank_top[0-7]_[pm]$} $net
}

proc line_capacitances {couplings} {
    set totals [dict create]
    dict for {key farads} $couplings {
        foreach net $key {
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $farads}]
        }
    }
    set missing {}
    foreach line $::LINES {
        if {![dict exists $totals $line]} {
            lappend missing $line
        }
    }
    if {[llength $missing]} {
        measure::fail "no capacitance on [join $missing {, }]"
    }
    set lines [dict create]
    foreach line $::LINES {
        dict set lines $line [dict get $totals $line]
    }
    return $lines
}

# The p net and its m twin that a net belongs to, or nothing for a net of both halves
proc twins {net} {
    if {![regexp {^(.+_|out|in)([pm])$} $net -> stem]} {
        return ""
    }
    return [list ${stem}p ${stem}m]
}

proc get {dictionary key} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : 0.0}
}

# Each switching line's largest difference between its coupling to a p net and to the m twin
proc coupling_differences {couplings} {
    set neighbours [netlist::neighbours $couplings]

    # A net whose twin is missing is a wiring or naming fault, which LVS and the bank count judge
    set paired [dict create]
    set lonely {}
    dict for {net -} $neighbours {
        set pair [twins $net]
        if {$pair eq ""} {
            continue
        }
        if {[dict exists $neighbours [lindex $pair 0]] && [dict exists $neighbours [lindex $pair 1]]} {
            dict set paired $net $pair
        } else {
            lappend lonely $net
        }
    }
    foreach net [lsort $lonely] {
        measure::progress "$net has no twin in the netlist, so its couplings are left to LVS"
    }

    set differences [dict create]
    foreach line $::SWITCHING {
        if {![dict exists $neighbours $line]} {
            measure::fail "no capacitance on $line"
        }
        set coupling [dict get $neighbours $line]
        set unnamed 0.0
        set pairs {}
        dict for {net farads} $coupling {
            if {[string first # $net] >= 0} {
                set unnamed [expr {$unnamed + $farads}]
            }
            if {[dict exists $paired $net]} {
                lappend pairs [dict get $paired $net]
            }
        }
        if {$unnamed != 0} {
            measure::progress "$line: [ff $unnamed] fF to unnamed nets, which cannot be paired"
        }
        set pairs [lsort -unique $pairs]
        if {![llength $pairs]} {
            measure::fail "$line couples to no pair of p and m nets"
        }

        set worst ""
        foreach pair $pairs {
            lassign $pair positive negative
            if {[get $coupling $negative] > [get $coupling $positive]} {
                lassign [list $negative $positive] more less
            } else {
                lassign [list $positive $negative] more less
            }
            set difference [expr {[get $coupling $more] - [get $coupling $less]}]
            if {$worst eq "" || $difference > [lindex $worst 0]} {
                set worst [list $difference $more $less]
            }
        }
        lassign $worst difference more less
        dict set differences $line $worst
        measure::progress "$line: [ff $difference] fF more to $more ([ff [get $coupling $more]] fF) than to $less ([ff [get $coupling $less]] fF)"
    }
    return $differences
}

# Extracted capacitance of each bank's top net against the device values on it, in percent
proc bank_errors {couplings capacitors} {
    set banks [dict create]
    set count 0
    foreach capacitor $capacitors {
        lassign $capacitor top bottom device
        if {[is_bank $top]} {
            dict lappend banks [list $top $bottom] $device
            incr count
        }
    }
    if {$count != $::BANKS} {
        measure::fail "$count bank capacitors found, where $::BANKS are drawn"
    }
    set errors [dict create]
    foreach key [lsort [dict keys $banks]] {
        lassign $key top bottom
        set device [tcl::mathop::+ {*}[dict get $banks $key]]
        set extracted [expr {$device + [get $couplings [netlist::pair $top $bottom]]}]
        set error [expr {100 * ($extracted - $device) / $device}]
        dict set errors $top $error
        measure::progress [format "%s: %.2f fF against %.2f fF, %+.3f%%" $top [expr {$extracted * 1e15}] \
            [expr {$device * 1e15}] $error]
    }
    return $errors
}

# Coupling of each side's bank top plates and share bus to the gm output of that side and of the
# other, as net to {side own other} in farads
proc gm_couplings {couplings capacitors} {
    set neighbours [netlist::neighbours $couplings]
    foreach net [concat [dict values $::GM_OUTPUT] [dict values $::SHARE_BUS]] {
        if {![dict exists $neighbours $net]} {
            measure::fail "no capacitance on $net"
        }
    }

    # A top plate without exactly one capacitor is miswired, which LVS and the bank count judge
    set plates [dict create]
    foreach capacitor $capacitors {
        set top [lindex $capacitor 0]
        if {[is_bank $top]} {
            dict incr plates $top
        }
    }
    set found [dict create]
    foreach {side other} {p m m p} {
        set own_output [dict get $::GM_OUTPUT $side]
        set other_output [dict get $::GM_OUTPUT $other]
        set nets {}
        for {set bank 0} {$bank < 8} {incr bank} {
            lappend nets xbank_top${bank}_$side
        }
        lappend nets [dict get $::SHARE_BUS $side]
        foreach net $nets {
            if {[string match xbank* $net]} {
                set count [expr {[dict exists $plates $net] ? [dict get $plates $net] : 0}]
                if {$count != 1} {
                    measure::progress "$net carries $count bank capacitors, so its couplings are left to LVS"
                    continue
                }
            }
            set coupling [expr {[dict exists $neighbours $net] ? [dict get $neighbours $net] : {}}]
            set own [get $coupling $own_output]
            set other_coupling [get $coupling $other_output]
            dict set found $net [list $side $own $other_coupling]
            measure::progress "$net: [ff $own] fF to $own_output, [ff $other_coupling] fF to $other_output"
        }
    }
    return $found
}

# Spread of the own-side gm coupling over the banks of each group and side, in farads
proc group_spreads {found} {
    set spreads [dict create]
    foreach side [dict keys $::GM_OUTPUT] {
        dict for {group banks} $::GROUPS {
            set values [dict create]
            foreach bank $banks {
                if {[dict exists $found xbank_top${bank}_$side]} {
                    dict set values $bank [lindex [dict get $found xbank_top${bank}_$side] 1]
                }
            }
            if {[dict size $values] < 2} {
                measure::fail "group $group on side $side has fewer than two banks wired to one capacitor"
            }
            lassign [extremes $values] low high
            dict set spreads [list $side $group] [list [expr {[dict get $values $high] - [dict get $values $low]}] $high $low]
            measure::progress "group $group, side $side: banks couple [ff [dict get $values $low]] to [ff [dict get $values $high]] fF to [dict get $::GM_OUTPUT $side]"
        }
    }
    return $spreads
}

# The first key of the lowest value and the first key of the highest
proc extremes {values} {
    set low ""
    set high ""
    dict for {key value} $values {
        if {$low eq "" || $value < [dict get $values $low]} {
            set low $key
        }
        if {$high eq "" || $value > [dict get $values $high]} {
            set high $key
        }
    }
    return [list $low $high]
}

# Order rows of {farads net output} as a tuple comparison does
proc compare_others {a b} {
    foreach x $a y $b {
        if {[string is double -strict $x]} {
            if {$x < $y} {return -1}
            if {$x > $y} {return 1}
        } else {
            set order [string compare $x $y]
            if {$order} {return $order}
        }
    }
    return 0
}

measure::run {
    set options [measure::arguments {
        {line-spread number 1.0} {bank-error number 0.5} {pm-difference number 0.2}
        {top-coupling number 0.75} {gm-coupling number 0.05} {group-spread number 0.01}
    } $argv]
    if {[llength [dict get $options words]] != 1} {
        measure::fail "one netlist is needed"
    }
    set path [lindex [dict get $options words] 0]

    lassign [netlist::read_netlist $path] couplings capacitors
    set lines [line_capacitances $couplings]
    dict for {line farads} $lines {
        measure::progress "$line: [ff $farads] fF"
    }
    set errors [bank_errors $couplings $capacitors]
    set found [gm_couplings $couplings $capacitors]
    set spreads [group_spreads $found]
    set differences [coupling_differences $couplings]

    # Judge every group before printing any figure
    lassign [extremes $lines] low high
    set spread [expr {([dict get $lines $high] - [dict get $lines $low]) * 1e15}]
    set worst ""
    dict for {top error} $errors {
        if {$worst eq "" || abs($error) > abs([dict get $errors $worst])} {
            set worst $top
        }
    }
    if {$spread > [dict get $options line-spread]} {
        measure::fail [format "the integrate lines differ by %.3f fF (%s against %s), more than %g fF" \
            $spread $high $low [dict get $options line-spread]]
    }
    if {abs([dict get $errors $worst]) > [dict get $options bank-error]} {
        measure::fail [format "%s is %+.3f%% off its device value, more than %g%%" \
            $worst [dict get $errors $worst] [dict get $options bank-error]]
    }
    set line ""
    dict for {name difference} $differences {
        if {$line eq "" || [lindex $difference 0] > [lindex [dict get $differences $line] 0]} {
            set line $name
        }
    }
    lassign [dict get $differences $line] difference more less
    measure::progress "worst switching line: $line, [ff $difference] fF more to $more than to $less"
    if {$difference * 1e15 > [dict get $options pm-difference]} {
        measure::fail [format "%s couples %.3f fF more to %s than to %s, more than %g fF" \
            $line [expr {$difference * 1e15}] $more $less [dict get $options pm-difference]]
    }

    # Top plates to their own gm output; every other pair against the tighter limit
    set top ""
    dict for {net entry} $found {
        if {[string match xbank* $net] && ($top eq "" || [lindex $entry 1] > [lindex [dict get $found $top] 1])} {
            set top $net
        }
    }
    lassign [dict get $found $top] side top_coupling
    measure::progress "worst top plate: $top, [ff $top_coupling] fF to [dict get $::GM_OUTPUT $side]"
    if {$top_coupling * 1e15 > [dict get $options top-coupling]} {
        measure::fail [format "%s couples %.3f fF to %s, more than %g fF" $top [expr {$top_coupling * 1e15}] \
            [dict get $::GM_OUTPUT $side] [dict get $options top-coupling]]
    }

    # The largest of the other pairs, ties going to the later names as a tuple comparison does
    set others {}
    dict for {net entry} $found {
        lassign $entry side - other
        lappend others [list $other $net [dict get $::GM_OUTPUT [expr {$side eq "p" ? "m" : "p"}]]]
    }
    foreach bus [dict values $::SHARE_BUS] {
        lassign [dict get $found $bus] side own
        lappend others [list $own $bus [dict get $::GM_OUTPUT $side]]
    }
    lassign [lindex [lsort -command compare_others $others] end] other_coupling net output
    measure::progress "worst other pair: $net, [ff $other_coupling] fF to $output"
    if {$other_coupling * 1e15 > [dict get $options gm-coupling]} {
        measure::fail [format "%s couples %.3f fF to %s, more than %g fF" $net [expr {$other_coupling * 1e15}] \
            $output [dict get $options gm-coupling]]
    }
    set key ""
    dict for {name entry} $spreads {
        if {$key eq "" || [lindex $entry 0] > [lindex [dict get $spreads $key] 0]} {
            set key $name
        }
    }
    lassign $key side group
    lassign [dict get $spreads $key] group_spread high low
    if {$group_spread * 1e15 > [dict get $options group-spread]} {
        measure::fail [format "banks %s and %s of group %s on side %s couple to %s %.3f fF apart, more than %g fF" \
            $high $low $group $side [dict get $::GM_OUTPUT $side] [expr {$group_spread * 1e15}] \
            [dict get $options group-spread]]
    }
    measure::emit int_spread_ff $spread
    measure::emit bank_error_pct [expr {abs([dict get $errors $worst])}]
    measure::emit pm_difference_ff [expr {$difference * 1e15}]
    measure::emit top_gm_ff [expr {$top_coupling * 1e15}]
    measure::emit other_gm_ff [expr {$other_coupling * 1e15}]
    measure::emit group_spread_ff [expr {$group_spread * 1e15}]
}
