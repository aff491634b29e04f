# Measurement plumbing

namespace eval measure {
    namespace export fail progress run run_folder finite_number emit decibels arguments
}

# Raise an error that the script reports as a failed measurement
proc measure::fail {message} {
    return -code error -errorcode MEASURE $message
}

proc measure::progress {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    flush stderr
}

proc measure::run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    return $folder
}

# A finite double from text, or a failure naming what it was
proc measure::finite_number {text what} {
    set word [string trim $text]
    if {![string is double -strict $word]} {
        fail "$what is not a number: '$text'"
    }
    if {[string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
        fail "$what is not finite: '$text'"
    }
    set value [expr {double($word)}]
    if {$value != $value || abs($value) > 1.7976931348623157e308} {
        fail "$what is not finite: '$text'"
    }
    return $value
}

proc measure::emit {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1.7976931348623157e308} {
        fail "$name is not a finite number ($value)"
    }
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# A zero on either side is a failed measurement, never an infinite figure
proc measure::decibels {numerator denominator what} {
    if {!($numerator > 0 && $denominator > 0)} {
        fail [format "%s: cannot take the ratio of %.6g and %.6g" $what $numerator $denominator]
    }
    return [expr {20.0 * log10(double($numerator) / $denominator)}]
}

# Parse options against rows of {name kind} (required) or {name kind default} (optional; the
# default may be empty). Kinds are number, text, flag, list (a text option that may come again,
# gathered in a list) and words (every word up to the next option, at least one). Words that belong
# to no option are returned under "words", for the script to take or refuse.
proc measure::arguments {spec argv} {
    set kinds [dict create]
    set result [dict create words {}]
    set required {}
    foreach row $spec {
        if {[llength $row] ni {2 3}} {
            error "option row '$row' is not {name kind} or {name kind default}"
        }
        lassign $row name kind default
        if {$kind ni {number text flag list words} || $name eq "words"} {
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
    set given_lists [dict create]
    set count [llength $argv]
    for {set index 0} {$index < $count} {incr index} {
        set word [lindex $argv $index]
        if {![string match --?* $word]} {
            dict lappend result words $word
            continue
        }
        set name [string range $word 2 end]
        set given [expr {[set equals [string first = $name]] >= 0}]
        if {$given} {
            set value [string range $name [expr {$equals + 1}] end]
            set name [string range $name 0 [expr {$equals - 1}]]
        }
        if {![dict exists $kinds $name]} {
            fail "unknown option --$name"
        }
        switch -- [dict get $kinds $name] {
            flag {
                if {$given} {
                    fail "option --$name takes no value"
                }
                dict set result $name 1
            }
            words {
                if {$given} {
                    set value [list $value]
                } else {
                    set value {}
                    while {$index + 1 < $count && ![string match --?* [lindex $argv [expr {$index + 1}]]]} {
                        lappend value [lindex $argv [incr index]]
                    }
                }
                if {[llength $value] == 0} {
                    fail "option --$name needs at least one value"
                }
                dict set result $name $value
            }
            default {
                if {!$given} {
                    if {[incr index] >= $count} {
                        fail "option --$name needs a value"
                    }
                    set value [lindex $argv $index]
                }
                switch -- [dict get $kinds $name] {
                    number {
                        dict set result $name [finite_number $value "--$name"]
                    }
                    list {
                        dict lappend given_lists $name $value
                    }
                    default {
                        dict set result $name $value
                    }
                }
            }
        }
    }

    # Check that every required option came
    dict for {name values} $given_lists {
        dict set result $name $values
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            fail "option --$name is required"
        }
    }
    return $result
}

# Fail on words that belong to no option
proc measure::no_words {options} {
    if {[llength [dict get $options words]]} {
        fail "unexpected argument '[lindex [dict get $options words] 0]'"
    }
}

# Run a script's main body; a failed measurement exits 1 with its reason, and so does any other error
proc measure::run {body} {
    set code [catch {uplevel #0 $body} message options]
    if {$code == 1} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            progress "failed: $message"
        } else {
            progress "failed: [dict get $options -errorinfo]"
        }
        exit 1
    }
    if {$code != 0 && $code != 2} {
        progress "failed: unexpected return code $code"
        exit 1
    }
}

# Whole text of a file, or a failure naming what it is and why it cannot be read
proc measure::read_text {path {what ""} {advice ""}} {
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
    } message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "POSIX"} {
            set message [string totitle [lindex $code 2]]
        }
        set text "cannot read [expr {$what eq "" ? "" : "$what "}]$path: $message"
        if {$advice ne ""} {
            append text "; $advice"
        }
        fail $text
    }
    return $text
}

# Lines of a text, split at every line break, without an empty line after a final break
proc measure::lines {text} {
    set text [regsub -all {\r\n|[\r\v\f\x1c\x1d\x1e\x85\u2028\u2029]} $text \n]
    if {$text eq ""} {
        return {}
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    return [split $text \n]
}

# A path as written by a program that tidies it: no "." parts, no doubled or trailing slash
proc measure::clean_path {path} {
    set parts [lsearch -all -inline -not -exact [file split $path] .]
    if {[llength $parts] == 0} {
        return .
    }
    return [file join {*}$parts]
}
