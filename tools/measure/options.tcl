# Command-line options

namespace eval options {
    namespace export parse
}

# Parse argv against rows of {name kind} (required) or {name kind default} (optional, and the
# default may be empty). Kinds are text, number, flag and words. A words option takes every
# word up to the next option, at least one. A word that belongs to no option fails.
proc options::parse {spec argv} {
    set kinds [dict create]
    set result [dict create]
    set required {}
    foreach row $spec {
        lassign $row name kind default
        if {$kind ni {text number flag words}} {
            error "option --$name has an unknown kind $kind"
        }
        dict set kinds $name $kind
        if {$kind eq "flag"} {
            dict set result $name 0
        } elseif {[llength $row] == 3} {
            dict set result $name $default
        } else {
            lappend required $name
        }
    }

    # Read each option and its values
    set count [llength $argv]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $argv $index]
        if {![string match --?* $word]} {
            measure::fail "unexpected argument '$word'"
        }
        set name [string range $word 2 end]
        set given [expr {[set equals [string first = $name]] >= 0}]
        if {$given} {
            set value [string range $name [expr {$equals + 1}] end]
            set name [string range $name 0 [expr {$equals - 1}]]
        }
        if {![dict exists $kinds $name]} {
            measure::fail "unknown option --$name"
        }
        switch -- [dict get $kinds $name] {
            flag {
                if {$given} {
                    measure::fail "option --$name takes no value"
                }
                set value 1
            }
            words {
                if {!$given} {
                    set value {}
                    while {$index + 1 < $count && ![string match --?* [lindex $argv [expr {$index + 1}]]]} {
                        lappend value [lindex $argv [incr index]]
                    }
                } else {
                    set value [list $value]
                }
                if {[llength $value] == 0} {
                    measure::fail "option --$name needs at least one value"
                }
            }
            default {
                if {!$given} {
                    if {[incr index] >= $count} {
                        measure::fail "option --$name needs a value"
                    }
                    set value [lindex $argv $index]
                }
                if {[dict get $kinds $name] eq "number"} {
                    set value [measure::finite_number $value "--$name"]
                }
            }
        }
        dict set result $name $value
    }

    foreach name $required {
        if {![dict exists $result $name]} {
            measure::fail "option --$name is required"
        }
    }
    return $result
}
