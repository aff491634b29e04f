# TOML reader

namespace eval toml {
    namespace export read parse find items plain kind
    variable text ""
    variable position 0
    variable source ""
    variable nodes
    variable kinds
    variable count 0
}

proc toml::read {path what} {
    if {[catch {open $path r} channel options]} {
        set code [dict get $options -errorcode]
        set reason [expr {[lindex $code 0] eq "POSIX" ? [string totitle [lindex $code 2]] : $channel}]
        measure::fail "cannot read $what $path: $reason"
    }
    fconfigure $channel -encoding utf-8
    set content [::read $channel]
    close $channel
    return [parse $content $path]
}

# A document becomes a tree of typed values, {table DICT}, {array LIST}, {string S}, {integer N},
# {float X} and {boolean 0|1}. Dates and times are not read, so a file that holds one fails.
proc toml::parse {content {name TOML}} {
    variable text
    variable position
    variable source
    variable nodes
    variable kinds
    variable count
    set text [string map [list \r\n \n] $content]
    set position 0
    set source $name
    array unset nodes
    array unset kinds
    set count 0

    set root [new_node table header]
    set current $root
    while 1 {
        skip_blank 1
        if {$position >= [string length $text]} {
            break
        }

        # Take a table header, an array-of-tables header or one key and its value
        if {[string range $text $position [expr {$position + 1}]] eq "\[\["} {
            incr position 2
            set current [array_table $root [header_key "\]\]"]]
        } elseif {[string index $text $position] eq "\["} {
            incr position
            set current [header_table $root [header_key "\]"]]
        } else {
            assign $current [key]
        }
        end_line
    }
    set tree [materialise $root]
    array unset nodes
    array unset kinds
    set text ""
    return $tree
}

# The typed value under a chain of keys, or an empty string where a key is absent
proc toml::find {node args} {
    foreach name $args {
        if {[kind $node] ne "table"} {
            measure::fail "$name is looked up in a [kind $node], which is no table"
        }
        set members [lindex $node 1]
        if {![dict exists $members $name]} {
            return ""
        }
        set node [dict get $members $name]
    }
    return $node
}

# The elements of an array under a key, none where the key is absent
proc toml::items {node name what} {
    set found [find $node $name]
    if {$found eq ""} {
        return {}
    }
    if {[kind $found] ne "array"} {
        measure::fail "$what: $name is a [kind $found], not an array"
    }
    return [lindex $found 1]
}

proc toml::kind {node} {
    return [lindex $node 0]
}

# The untyped Tcl value: a dict for a table, a list for an array
proc toml::plain {node} {
    lassign $node kind value
    switch -- $kind {
        table {
            set result [dict create]
            dict for {name member} $value {
                dict set result $name [plain $member]
            }
            return $result
        }
        array {
            return [lmap member $value {plain $member}]
        }
        default {
            return $value
        }
    }
}

proc toml::fail {message} {
    variable text
    variable position
    variable source
    set line [expr {[regexp -all \n [string range $text 0 [expr {$position - 1}]]] + 1}]
    measure::fail "$source is not valid TOML: line $line: $message"
}

# Tables under construction are nodes, so that later headers can reach back into them
proc toml::new_node {type how} {
    variable nodes
    variable kinds
    variable count
    set id [incr count]
    set nodes($id) [expr {$type eq "table" ? [dict create] : [list]}]
    set kinds($id) [list $type $how]
    return $id
}

proc toml::materialise {id} {
    variable nodes
    variable kinds
    lassign $kinds($id) type
    if {$type eq "tables"} {
        return [list array [lmap member $nodes($id) {materialise $member}]]
    }
    set members [dict create]
    dict for {name member} $nodes($id) {
        if {[lindex $member 0] eq "node"} {
            dict set members $name [materialise [lindex $member 1]]
        } else {
            dict set members $name $member
        }
    }
    return [list table $members]
}

# Spaces, tabs and comments, and newlines too when lines is set
proc toml::skip_blank {lines} {
    variable text
    variable position
    set pattern [expr {$lines ? {\A(?:[ \t\n]|#[^\n]*)*} : {\A(?:[ \t]|#[^\n]*)*}}]
    regexp -start $position -indices $pattern $text span
    set position [expr {[lindex $span 1] + 1}]
    set comment [string range $text [lindex $span 0] [lindex $span 1]]
    if {[regexp {[\x00-\x08\x0b-\x1f\x7f]} $comment]} {
        fail "a comment holds a control character"
    }
}

# The text at the position, up to the end of its line
proc toml::ahead {} {
    variable text
    variable position
    regexp -start $position {\A[^\n]{0,20}} $text found
    return $found
}

proc toml::end_line {} {
    variable text
    variable position
    skip_blank 0
    if {$position < [string length $text] && [string index $text $position] ne "\n"} {
        fail "unexpected text '[ahead]' after a value"
    }
}

proc toml::expect {word} {
    variable text
    variable position
    if {[string range $text $position [expr {$position + [string length $word] - 1}]] ne $word} {
        fail "'$word' is expected at '[ahead]'"
    }
    incr position [string length $word]
}

# A key of one or more dotted parts
proc toml::key {} {
    variable text
    variable position
    set parts {}
    while 1 {
        skip_blank 0
        set character [string index $text $position]
        if {$character eq "\""} {
            lappend parts [basic_string]
        } elseif {$character eq "'"} {
            lappend parts [literal_string]
        } elseif {[regexp -start $position -indices {\A[A-Za-z0-9_-]+} $text span]} {
            lappend parts [string range $text {*}$span]
            set position [expr {[lindex $span 1] + 1}]
        } else {
            fail "a key is expected at '[ahead]'"
        }
        skip_blank 0
        if {[string index $text $position] ne "."} {
            return $parts
        }
        incr position
    }
}

proc toml::header_key {closing} {
    set parts [key]
    expect $closing
    return $parts
}

# Follow the leading parts of a header's key, making the tables that are missing
proc toml::walk {table parts} {
    variable nodes
    variable kinds
    foreach part $parts {
        if {![dict exists $nodes($table) $part]} {
            set child [new_node table implicit]
            dict set nodes($table) $part [list node $child]
            set table $child
            continue
        }
        set member [dict get $nodes($table) $part]
        if {[lindex $member 0] ne "node"} {
            fail "key $part already holds a value"
        }
        set table [lindex $member 1]
        if {[lindex $kinds($table) 0] eq "tables"} {
            set table [lindex $nodes($table) end]
        }
    }
    return $table
}

proc toml::header_table {root parts} {
    variable nodes
    variable kinds
    set table [walk $root [lrange $parts 0 end-1]]
    set last [lindex $parts end]
    if {![dict exists $nodes($table) $last]} {
        set child [new_node table header]
        dict set nodes($table) $last [list node $child]
        return $child
    }
    set member [dict get $nodes($table) $last]
    if {[lindex $member 0] ne "node" || $kinds([lindex $member 1]) ne {table implicit}} {
        fail "table [join $parts .] is defined twice"
    }
    set child [lindex $member 1]
    set kinds($child) {table header}
    return $child
}

proc toml::array_table {root parts} {
    variable nodes
    variable kinds
    set table [walk $root [lrange $parts 0 end-1]]
    set last [lindex $parts end]
    if {![dict exists $nodes($table) $last]} {
        set list [new_node tables header]
        dict set nodes($table) $last [list node $list]
    } else {
        set member [dict get $nodes($table) $last]
        if {[lindex $member 0] ne "node" || [lindex $kinds([lindex $member 1]) 0] ne "tables"} {
            fail "[join $parts .] is no array of tables"
        }
        set list [lindex $member 1]
    }
    set child [new_node table header]
    lappend nodes($list) $child
    return $child
}

# Store key = value in a table, with a table for each leading part of a dotted key
proc toml::assign {table parts} {
    variable nodes
    variable kinds
    foreach part [lrange $parts 0 end-1] {
        if {![dict exists $nodes($table) $part]} {
            set child [new_node table dotted]
            dict set nodes($table) $part [list node $child]
            set table $child
            continue
        }
        set member [dict get $nodes($table) $part]
        if {[lindex $member 0] ne "node" || $kinds([lindex $member 1]) ne {table dotted}} {
            fail "key $part is defined twice"
        }
        set table [lindex $member 1]
    }
    set last [lindex $parts end]
    if {[dict exists $nodes($table) $last]} {
        fail "key [join $parts .] is defined twice"
    }
    skip_blank 0
    expect =
    skip_blank 0
    dict set nodes($table) $last [value]
}

proc toml::value {} {
    variable text
    variable position
    set head [string range $text $position [expr {$position + 2}]]
    set character [string index $text $position]
    switch -- $character {
        "\"" {
            if {$head eq "\"\"\""} {
                return [list string [multiline_basic]]
            }
            return [list string [basic_string]]
        }
        "'" {
            if {$head eq "'''"} {
                return [list string [multiline_literal]]
            }
            return [list string [literal_string]]
        }
        "\[" {
            return [array_value]
        }
        "\{" {
            return [inline_table]
        }
    }
    return [scalar]
}

proc toml::array_value {} {
    variable text
    variable position
    incr position
    set members {}
    while 1 {
        skip_blank 1
        if {[string index $text $position] eq "\]"} {
            incr position
            return [list array $members]
        }
        lappend members [value]
        skip_blank 1
        set character [string index $text $position]
        if {$character eq ","} {
            incr position
        } elseif {$character ne "\]"} {
            fail "an array is not closed"
        }
    }
}

proc toml::inline_table {} {
    variable text
    variable position
    variable kinds
    incr position
    set table [new_node table inline]
    skip_blank 0
    if {[string index $text $position] eq "\}"} {
        incr position
        return [materialise $table]
    }
    while 1 {
        assign $table [key]
        skip_blank 0
        set character [string index $text $position]
        incr position
        if {$character eq "\}"} {
            return [materialise $table]
        }
        if {$character ne ","} {
            incr position -1
            fail "an inline table is not closed"
        }
    }
}

# Numbers and booleans, which must end where a value may end
proc toml::scalar {} {
    variable text
    variable position
    set digits {[0-9](?:_?[0-9])*}
    set patterns [list \
        boolean {\A(?:true|false)} \
        date {\A(?:[0-9]{4}-[0-9]{2}-[0-9]{2}|[0-9]{2}:[0-9]{2})} \
        hex {\A0x[0-9A-Fa-f](?:_?[0-9A-Fa-f])*} \
        octal {\A0o[0-7](?:_?[0-7])*} \
        binary {\A0b[01](?:_?[01])*} \
        special {\A[-+]?(?:inf|nan)} \
        decimal "\\A\[-+\]?(?:0|\[1-9\](?:_?\[0-9\])*)(?:\\.$digits)?(?:\[eE\]\[-+\]?$digits)?"]
    foreach {type pattern} $patterns {
        if {[regexp -start $position $pattern $text word]} {
            break
        }
        set word ""
    }
    set after [string index $text [expr {$position + [string length $word]}]]
    if {$word eq "" || ($after ne "" && [string first $after " \t\n,\]\}#"] < 0)} {
        fail "cannot read the value '[ahead]'"
    }
    if {$type eq "date"} {
        fail "dates and times are not read"
    }
    incr position [string length $word]
    set plain [string map {_ {}} $word]
    switch -- $type {
        boolean {
            return [list boolean [expr {$word eq "true"}]]
        }
        special {
            return [list float [expr {[string match *nan $word] ? "NaN" : ([string index $word 0] eq "-" ? "-Inf" : "Inf")}]]
        }
        decimal {
            if {[regexp {[.eE]} $plain]} {
                return [list float [expr {double($plain)}]]
            }
            set number [expr {$plain}]
        }
        default {
            set number [expr {$plain}]
        }
    }
    if {$number > 9223372036854775807 || $number < -9223372036854775808} {
        fail "integer $word is out of range"
    }
    return [list integer $number]
}

proc toml::escape {} {
    variable text
    variable position
    set character [string index $text [incr position]]
    incr position
    switch -- $character {
        b { return \b }
        t { return \t }
        n { return \n }
        f { return \f }
        r { return \r }
        "\"" { return "\"" }
        "\\" { return "\\" }
        u - U {
            set width [expr {$character eq "u" ? 4 : 8}]
            set digits [string range $text $position [expr {$position + $width - 1}]]
            if {![regexp "^\[0-9A-Fa-f\]{$width}\$" $digits]} {
                fail "bad escape \\$character$digits"
            }
            incr position $width
            scan $digits %x code
            if {$code > 0xFFFF || ($code >= 0xD800 && $code <= 0xDFFF)} {
                fail "escape \\$character$digits is outside the characters read"
            }
            return [format %c $code]
        }
    }
    incr position -2
    fail "bad escape \\$character"
}

proc toml::basic_string {} {
    variable text
    variable position
    incr position
    set result ""
    while 1 {
        regexp -start $position -indices {\A[^"\\\n\x00-\x08\x0a-\x1f\x7f]*} $text span
        append result [string range $text {*}$span]
        set position [expr {[lindex $span 1] + 1}]
        set character [string index $text $position]
        if {$character eq "\""} {
            incr position
            return $result
        }
        if {$character eq "\\"} {
            append result [escape]
            continue
        }
        fail "a string is not closed on its line"
    }
}

proc toml::literal_string {} {
    variable text
    variable position
    incr position
    if {![regexp -start $position -indices {\A[^'\n\x00-\x08\x0a-\x1f\x7f]*'} $text span]} {
        fail "a literal string is not closed on its line"
    }
    set position [expr {[lindex $span 1] + 1}]
    return [string range $text [lindex $span 0] [expr {[lindex $span 1] - 1}]]
}

# The closing delimiter may carry one or two quotes of the content before it
proc toml::closing {quote} {
    variable text
    variable position
    set run 0
    while {[string index $text [expr {$position + $run}]] eq $quote} {
        incr run
    }
    if {$run < 3} {
        return ""
    }
    if {$run > 5} {
        fail "too many quotes close a string"
    }
    set extra [string repeat $quote [expr {$run - 3}]]
    incr position $run
    return [list $extra]
}

proc toml::multiline_basic {} {
    variable text
    variable position
    incr position 3
    if {[string index $text $position] eq "\n"} {
        incr position
    }
    set result ""
    while 1 {
        regexp -start $position -indices {\A[^"\\\x00-\x08\x0b-\x1f\x7f]*} $text span
        append result [string range $text {*}$span]
        set position [expr {[lindex $span 1] + 1}]
        set character [string index $text $position]
        if {$character eq "\""} {
            set end [closing "\""]
            if {$end ne ""} {
                return "$result[lindex $end 0]"
            }
            append result "\""
            incr position
        } elseif {$character eq "\\"} {
            # A backslash at the end of a line joins it to the next text
            if {[regexp -start $position -indices {\A\\[ \t]*\n[ \t\n]*} $text span]} {
                set position [expr {[lindex $span 1] + 1}]
            } else {
                append result [escape]
            }
        } elseif {$character eq ""} {
            fail "a multi-line string is not closed"
        } else {
            fail "a string holds a control character"
        }
    }
}

proc toml::multiline_literal {} {
    variable text
    variable position
    incr position 3
    if {[string index $text $position] eq "\n"} {
        incr position
    }
    set result ""
    while 1 {
        regexp -start $position -indices {\A[^'\x00-\x08\x0b-\x1f\x7f]*} $text span
        append result [string range $text {*}$span]
        set position [expr {[lindex $span 1] + 1}]
        set character [string index $text $position]
        if {$character eq "'"} {
            set end [closing "'"]
            if {$end ne ""} {
                return "$result[lindex $end 0]"
            }
            append result "'"
            incr position
        } elseif {$character eq ""} {
            fail "a multi-line string is not closed"
        } else {
            fail "a string holds a control character"
        }
    }
}
