# Merge the parallel fingers of an extracted netlist into one device each

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

set SCALE {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
set SUMMED {w ad as pd ps}

proc number {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> mantissa suffix]
            || ![dict exists $::SCALE [string tolower $suffix]] || ![string is double -strict $mantissa]} {
        measure::fail "cannot read the number '$text'"
    }
    return [expr {double($mantissa) * [dict get $::SCALE [string tolower $suffix]]}]
}

# Nets, model and parameters of an X line of four nets, or nothing for any other line
proc parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![llength $words] || [string index [lindex $words 0] 0] ni {X x} || [llength $words] < 6
            || [string first = [lindex $words 5]] >= 0 || [string first = [lindex $words 4]] >= 0} {
        return ""
    }
    lassign $words name drain gate source body model
    if {[string first fet $model] < 0} {
        return ""
    }
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        set equals [string first = $word]
        if {$equals < 0} {
            measure::fail "$name: cannot read '$word'"
        }
        dict set parameters [string tolower [string range $word 0 [expr {$equals - 1}]]] \
            [number [string range $word [expr {$equals + 1}] end]]
    }
    if {![dict exists $parameters w] || ![dict exists $parameters l]} {
        measure::fail "$name has no w or l"
    }
    return [list $name $drain $gate $source $body $model $parameters]
}

proc get {parameters name} {
    expr {[dict exists $parameters $name] ? [dict get $parameters $name] : 0}
}

# Netlist lines with each group of parallel transistors written as one, and the count merged
proc merge {lines} {
    set groups [dict create]
    set output {}
    foreach line $lines {
        set device [parse_device $line]
        if {$device eq ""} {
            lappend output $line
            continue
        }
        lassign $device name drain gate source body model parameters
        set key [list $model $gate $body [lsort [list $drain $source]] [format %.9f [dict get $parameters l]]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source fingers {} slot [llength $output]]
            lappend output ""
        }

        # A finger that runs the other way swaps its source and drain areas
        if {$drain ne [dict get $groups $key drain]} {
            set swapped $parameters
            dict set swapped ad [get $parameters as]
            dict set swapped as [get $parameters ad]
            dict set swapped pd [get $parameters ps]
            dict set swapped ps [get $parameters pd]
            set parameters $swapped
        }
        dict with groups $key {
            lappend fingers $parameters
        }
    }

    set merged 0
    dict for {key group} $groups {
        lassign $key model gate body
        set fingers [dict get $group fingers]
        set values {}
        foreach name $::SUMMED {
            set total 0
            foreach finger $fingers {
                set total [expr {$total + [get $finger $name]}]
            }
            lappend values [format "%s=%.6g" $name $total]
        }
        set count 0
        foreach finger $fingers {
            incr count [expr {[dict exists $finger nf] ? int([dict get $finger nf]) : 1}]
        }
        incr merged [expr {[llength $fingers] - 1}]
        lset output [dict get $group slot] [format "%s %s %s %s %s %s %s l=%.6g nf=%d" [dict get $group name] \
            [dict get $group drain] $gate [dict get $group source] $body $model [join $values] \
            [dict get [lindex $fingers 0] l] $count]
    }
    return [list $output $merged]
}

proc read_lines {path} {
    if {[catch {open $path r} channel]} {
        measure::fail "cannot read $path: [string trim [lindex [split $channel :] end]]"
    }
    set text [read $channel]
    close $channel

    # Split as lines, so that a final newline ends the last line rather than adding an empty one
    set lines [split $text \n]
    if {[string index $text end] eq "\n"} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# Port list of a subcircuit in a schematic netlist, continuation lines included
proc schematic_ports {path name} {
    set lines [read_lines $path]
    set index 0
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] >= 2 && [string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
            foreach following [lrange $lines $index end] {
                if {[string index $following 0] ne "+"} {
                    break
                }
                lappend ports {*}[regexp -all -inline {\S+} [string range $following 1 end]]
            }
            return $ports
        }
    }
    measure::fail "$path holds no subcircuit $name"
}

# Lines with the one subcircuit header replaced by the name and ports
proc rename_top {lines name ports} {
    set headers {}
    set index 0
    foreach line $lines {
        if {[string match .subckt* [string tolower $line]]} {
            lappend headers $index
        }
        incr index
    }
    if {[llength $headers] != 1} {
        measure::fail "the netlist holds [llength $headers] subcircuits, one is needed"
    }
    lset lines [lindex $headers 0] ".subckt [join [concat [list $name] $ports]]"
    return $lines
}

measure::run {
    set options [measure::arguments {{schematic text} {name text}} $argv]
    if {[llength [dict get $options words]] != 2} {
        measure::fail "a netlist and an output are needed"
    }
    lassign [dict get $options words] netlist output
    set lines [read_lines $netlist]
    set ports [schematic_ports [dict get $options schematic] [dict get $options name]]
    lassign [merge $lines] lines merged
    set lines [rename_top $lines [dict get $options name] $ports]
    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
    measure::progress "$merged fingers merged into their neighbours, $output written"
}
