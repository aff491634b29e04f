# Tests of the TOML reader and the command-line options

source [file join [file dirname [info script]] helpers.tcl]

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

proc parse_error {text} {
    lindex [failure [list toml::parse $text test.toml]] 2
}

# The at sign stands for a backslash that ends a line, which braces would not keep
set DOCUMENT [string map [list @ \\] {# limits
include = "signoff/aitsinc.toml"
kind = 'models'

[models]
no_liberty = "a sampler: \"rows\"\tjudged"

[[corner]]
name = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
vdd = 1.62
temp = -40
res = "high"

[[spec]]
name = "gain"
min = 14.0
max = 1_9
corners = ["tt", "ss_cold",]  # both
stretch = true
samples = 0x0c
about = """
first line
second @
  joined"""
}]

test toml-1 "scalars keep their kinds" {
    set data [toml::parse $DOCUMENT]
    lmap key {include kind} {toml::find $data $key}
} {{string signoff/aitsinc.toml} {string models}}

test toml-2 "arrays of tables are read in order with typed numbers" {
    set data [toml::parse $DOCUMENT]
    lmap corner [toml::items $data corner test] {
        list [toml::find $corner name] [toml::find $corner vdd] [toml::find $corner temp]
    }
} {{{string tt} {float 1.8} {integer 27}} {{string ss_cold} {float 1.62} {integer -40}}}

test toml-3 "numbers, booleans, arrays and strings of a row" {
    set row [lindex [toml::items [toml::parse $DOCUMENT] spec test] 0]
    list [toml::plain $row] [toml::kind [toml::find $row min]] [toml::kind [toml::find $row max]] \
        [toml::kind [toml::find $row stretch]]
} {{name gain min 14.0 max 19 corners {tt ss_cold} stretch 1 samples 12 about {first line
second joined}} float integer boolean}

test toml-4 "escapes in basic strings, none in literal ones" {
    toml::plain [toml::parse {a = "x\"y\\z\u00e9"
b = 'x\ny'}]
} [list a "x\"y\\z\u00e9" b {x\ny}]

test toml-5 "a missing key is empty, a missing array has no items" {
    set data [toml::parse $DOCUMENT]
    list [toml::find $data absent] [toml::items $data absent test] [toml::find $data models no_liberty]
} [list "" "" [list string "a sampler: \"rows\"\tjudged"]]

test toml-6 "tables, dotted keys and inline tables nest" {
    toml::plain [toml::parse {point = { x = 1, y.z = -2.5e-3 }
[a.b]
c = [[1, 2], []]
[a]
d = false
}]
} {point {x 1 y {z -0.0025}} a {b {c {{1 2} {}}} d 0}}

test toml-7 "a key given twice fails with its line" {
    parse_error "a = 1\nb = 2\na = 3\n"
} {test.toml is not valid TOML: line 3: key a is defined twice}

test toml-8 "a table given twice fails" {
    parse_error "\[t\]\nx = 1\n\[t\]\n"
} {test.toml is not valid TOML: line 3: table t is defined twice}

test toml-9 "an unclosed string fails" {
    parse_error "a = \"open\nb = 2\n"
} {test.toml is not valid TOML: line 1: a string is not closed on its line}

test toml-10 "a garbled number fails" {
    parse_error "a = 1.8.0\n"
} {test.toml is not valid TOML: line 1: cannot read the value '1.8.0'}

test toml-11 "a leading zero fails" {
    parse_error "a = 07\n"
} {test.toml is not valid TOML: line 1: cannot read the value '07'}

test toml-12 "text after a value fails" {
    parse_error "a = 1 2\n"
} {test.toml is not valid TOML: line 1: unexpected text '2' after a value}

test toml-13 "a date is not read" {
    parse_error "when = 2026-12-21\n"
} {test.toml is not valid TOML: line 1: dates and times are not read}

test toml-14 "an unclosed array fails" {
    parse_error "a = \[1 2\]\n"
} {test.toml is not valid TOML: line 1: an array is not closed}

test toml-15 "a missing file fails and names it" {
    lrange [failure {toml::read /nonexistent/limits.toml "the limits file"}] 1 2
} {MEASURE {cannot read the limits file /nonexistent/limits.toml: No such file or directory}}

test toml-16 "a value under a key that is no table fails" {
    lindex [failure {toml::find [toml::parse "a = 1\n"] a b}] 2
} {b is looked up in a integer, which is no table}

helpers::finish
