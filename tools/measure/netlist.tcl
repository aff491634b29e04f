# Reading of SPICE netlists written by Magic and by hand

namespace eval netlist {
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # Nominal cap_mim_m3_1 of the kit: 2 fF/um2 over the drawn size grown by 0.15 um
    variable mim_area_cap 2e-15
    variable mim_growth 0.15
}

# A SPICE number with an optional scale suffix
proc netlist::value {text where} {
    variable scale
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        measure::fail "$where: cannot read the value '$text'"
    }
    set factor 1.0
    if {$suffix ne ""} {
        set factor [dict get $scale [string tolower $suffix]]
    }
    return [expr {double($number) * $factor}]
}

# Numbered statements with their continuations joined, only those inside the named subcircuit if one
# is given
proc netlist::statements {path {subckt ""}} {
    set joined {}
    set number 0
    foreach line [split [measure::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend joined [list $number $line]
        }
    }
    if {$subckt eq ""} {
        return $joined
    }

    # Keep the body of the subcircuit
    set body {}
    set inside 0
    foreach statement $joined {
        set words [regexp -all -inline {\S+} [string tolower [lindex $statement 1]]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[llength $words] > 1 && [lindex $words 1] eq [string tolower $subckt]}]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend body $statement
        }
    }
    if {![llength $body]} {
        measure::fail "[file tail $path] holds no subcircuit $subckt"
    }
    return $body
}

# The key of a pair of nets, in either order
proc netlist::pair {first second} {
    return [lsort [list $first $second]]
}

# Parasitic capacitance between each pair of nets (a dict keyed by pair), and the MIM capacitors as
# {top bottom farads} rows
proc netlist::read_netlist {path {subckt ""}} {
    variable mim_area_cap
    variable mim_growth
    set couplings [dict create]
    set capacitors {}
    foreach statement [statements $path $subckt] {
        lassign $statement number line
        set where "[file tail $path] line $number"
        set fields [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index [lindex $fields 0] 0]]
        if {$kind eq "C"} {
            if {[llength $fields] < 4} {
                measure::fail "$where: a capacitor needs two nets and a value"
            }
            lassign $fields - first second text
            if {$first ne $second} {
                set key [pair $first $second]
                set farads [value $text $where]
                if {[dict exists $couplings $key]} {
                    dict set couplings $key [expr {[dict get $couplings $key] + $farads}]
                } else {
                    dict set couplings $key [expr {0.0 + $farads}]
                }
            }
        } elseif {$kind eq "X" && [string first cap_mim_m3 $line] >= 0} {
            set sizes [dict create]
            foreach field $fields {
                if {[set equals [string first = $field]] >= 0} {
                    dict set sizes [string range $field 0 [expr {$equals - 1}]] [string range $field [expr {$equals + 1}] end]
                }
            }
            if {![dict exists $sizes w] || ![dict exists $sizes l]} {
                measure::fail "$where: the capacitor has no w or l"
            }
            set width [value [dict get $sizes w] $where]
            set length [value [dict get $sizes l] $where]
            set area [expr {($width + $mim_growth) * ($length + $mim_growth)}]
            lappend capacitors [list [lindex $fields 1] [lindex $fields 2] [expr {$mim_area_cap * $area}]]
        }
    }
    if {![dict size $couplings]} {
        measure::fail "[file tail $path] holds no parasitic capacitance"
    }
    return [list $couplings $capacitors]
}

# Every net's couplings: a dict of dicts, net to neighbour to farads
proc netlist::neighbours {couplings} {
    set found [dict create]
    dict for {key farads} $couplings {
        lassign $key first second
        dict set found $first $second $farads
        dict set found $second $first $farads
    }
    return $found
}
