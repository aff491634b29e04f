# Largest noise contributions of a .noise summary
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

namespace eval noise {
    variable spectra {frequency inoise_spectrum onoise_spectrum}
    variable name_pattern {^[\w.\-\[\]#]+$}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Contributions are root-sum-square voltages, so their squares must add up to the total
    variable sum_tolerance 1e-3
}

# Vectors of an ngspice 'print all' of a one-point noise plot, as a dictionary
proc noise::read_summary {path} {
    variable spectra
    variable name_pattern
    variable number_pattern
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: [lindex [split $channel :] end]"
    }
    set text [read $channel]
    close $channel

    set values [dict create]
    set number 0
    set file [file tail $path]
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set split [string first " = " $line]
        set name [string trim [string range $line 0 [expr {$split - 1}]]]
        set value [string trim [string range $line [expr {$split + 3}] end]]
        if {$split < 0 || ![regexp $name_pattern $name] || ![regexp $number_pattern $value]
                || !([string is double -strict $value] && abs($value) <= 1.7976931348623157e308)} {
            measure::fail "$file line $number is not 'name = number': [string range [string trim $line] 0 79]"
        }
        if {[dict exists $values $name]} {
            measure::fail "$file line $number repeats $name"
        }
        dict set values $name [expr {double($value)}]
    }

    set missing {}
    foreach name $spectra {
        if {![dict exists $values $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        measure::fail "$file has no [join $missing {, }]"
    }
    return $values
}

# Output noise of each element, with its flicker part and the sum of its sources, in V/rtHz
proc noise::contributions {values} {
    variable sum_tolerance
    set names {}
    foreach name [dict keys $values] {
        if {[string match onoise* $name] && $name ne "onoise_spectrum"} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        measure::fail "the summary holds no device contributions; was .noise run with pts_per_summ?"
    }

    # An element's sources are its own name plus '.SOURCE' (MOSFETs) or '_SOURCE' (resistors)
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set totals [dict create]
    foreach name $names {
        set parent ""
        set length [string length $name]
        for {set index 0} {$index < $length} {incr index} {
            if {[string index $name $index] in {. _}} {
                set prefix [string range $name 0 [expr {$index - 1}]]
                if {[dict exists $known $prefix]} {
                    set parent $prefix
                }
            }
        }
        set owner [expr {$parent eq "" ? $name : $parent}]
        if {![dict exists $totals $owner]} {
            dict set totals $owner [dict create total [dict get $values $owner] flicker 0.0 sources 0.0]
        }
        if {$parent ne ""} {
            set power [expr {[dict get $values $name] ** 2}]
            dict with totals $owner {
                set sources [expr {$sources + $power}]
                if {[string match *1overf $name]} {
                    set flicker [expr {$flicker + $power}]
                }
            }
        }
    }

    dict for {name entry} $totals {
        dict with entry {
            if {$total < 0} {
                measure::fail [format "%s is negative (%.4g)" $name $total]
            }
            if {$sources != 0 && abs($sources - $total ** 2) > $sum_tolerance * $total ** 2} {
                measure::fail "the sources of $name do not add up to its total"
            }
        }
    }
    return $totals
}

# Designer's instance of an element, such as xcore.xgm.xin_p for
# m.xcore.xgm.xin_p.msky130_fd_pr__nfet_01v8. Every noisy device of the design is a kit
# subcircuit, so the innermost name is the kit's own element and is dropped. A top-level element
# such as rinp keeps its name.
proc noise::instance {element} {
    set name [string trimleft [string range $element [expr {[string first onoise $element] + 6}] end] ._]
    set parts [split $name .]
    if {[llength $parts] > 2} {
        return [join [lrange $parts 1 end-1] .]
    }
    return $name
}

measure::run {
    set options [measure::arguments {{freq number} {top text 10} {summary text noise_contributions.txt}} $argv]
    if {[llength [dict get $options words]] > 0} {
        measure::fail "unexpected arguments: [dict get $options words]"
    }
    set frequency [dict get $options freq]
    set top [dict get $options top]
    if {![regexp {^\s*[-+]?[0-9]+\s*$} $top]} {
        measure::fail "--top is not a whole number: '$top'"
    }
    scan $top %d top
    if {!($frequency > 0) || $top < 1} {
        measure::fail "--freq and --top must be positive"
    }

    set values [noise::read_summary [file join [measure::run_folder] [dict get $options summary]]]
    set summary_frequency [dict get $values frequency]
    set input [dict get $values inoise_spectrum]
    set output [dict get $values onoise_spectrum]
    if {abs($summary_frequency / $frequency - 1) > 1e-6} {
        measure::fail [format "the summary is at %g Hz, not %g Hz" $summary_frequency $frequency]
    }
    if {!($input > 0 && $output > 0)} {
        measure::fail "the input and output noise spectra must be positive"
    }
    set gain [expr {$output / $input}]

    # Check the total before ranking, so that a misread element cannot slip through
    set totals [noise::contributions $values]
    set power 0.0
    dict for {element entry} $totals {
        set power [expr {$power + [dict get $entry total] ** 2}]
    }
    if {abs($power - $output ** 2) > $noise::sum_tolerance * $output ** 2} {
        measure::fail [format "the contributions add up to %.4g V/rtHz, the output noise is %.4g V/rtHz" \
            [expr {sqrt($power)}] $output]
    }

    # Group elements by instance, in power
    set devices [dict create]
    dict for {element entry} $totals {
        set device [noise::instance $element]
        if {![dict exists $devices $device]} {
            dict set devices $device {0.0 0.0}
        }
        lassign [dict get $devices $device] total flicker
        dict set devices $device [list [expr {$total + [dict get $entry total] ** 2}] \
            [expr {$flicker + [dict get $entry flicker]}]]
    }

    # Rank by power, then by name
    set rows {}
    dict for {device entry} $devices {
        lappend rows [list $device {*}$entry]
    }
    set ranked [lrange [lsort -index 1 -real -decreasing [lsort -index 0 $rows]] 0 [expr {$top - 1}]]

    measure::progress [format "input-referred noise %.4g nV/rtHz at %g Hz, gain to the output %.4g" \
        [expr {$input * 1e9}] $summary_frequency $gain]
    measure::progress [format "%-28s %8s %8s %6s" device nV/rtHz flicker share]
    foreach row $ranked {
        lassign $row device total flicker
        measure::progress [format "%-28s %8.3f %8.3f %5.1f%%" $device [expr {sqrt($total) / $gain * 1e9}] \
            [expr {sqrt($flicker) / $gain * 1e9}] [expr {100 * $total / $power}]]
    }
    foreach row $ranked {
        lassign $row device total
        measure::emit "vn_[regsub -all {[^0-9A-Za-z]+} $device _]_nv" [expr {sqrt($total) / $gain * 1e9}]
    }
}
