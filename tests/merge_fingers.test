# Tests of the finger merge of extracted netlists

source [file join [file dirname [info script]] helpers.tcl]

set FLAT [file join $ROOT tests cases fingers_flat.spice]
set SCHEMATIC [file join $ROOT tests cases fingers_schematic.spice]

proc merge {{netlist ""} {schematic ""}} {
    if {$netlist eq ""} {
        set netlist $::FLAT
    }
    if {$schematic eq ""} {
        set schematic $::SCHEMATIC
    }
    set output [file join [helpers::folder] merged.spice]
    set result [helpers::run merge_fingers.tcl $netlist $output --schematic $schematic --name core]
    return [list $result $output]
}

proc devices {path} {
    set found [dict create]
    foreach line [split [helpers::read_text $path] \n] {
        if {[string index $line 0] eq "X"} {
            dict set found [lindex $line 0] $line
        }
    }
    return $found
}

proc parameters {words} {
    set found [dict create]
    foreach word $words {
        if {[string first = $word] >= 0} {
            dict set found {*}[split $word =]
        }
    }
    return $found
}

test merge_fingers-1 "parallel fingers become one device" {
    lassign [merge] result output
    set merged [parameters [dict get [devices $output] X0]]
    list [dict get $result code] [lsort [dict keys [devices $output]]] [expr {abs([dict get $merged w] - 4) < 1e-9}] \
        [dict get $merged nf]
} {0 {X0 X2 X3 X4 X5 X6} 1 2}

test merge_fingers-2 "a swapped finger keeps its source and drain areas" {
    lassign [merge] result output
    set merged [parameters [dict get [devices $output] X0]]

    # X1 runs top0_p to outp, so its drain area joins X0's source side
    list [expr {abs([dict get $merged ad] - (0.58 + 0.58)) < 1e-9}] [expr {abs([dict get $merged as] - (1.16 + 0.58)) < 1e-9}]
} {1 1}

test merge_fingers-3 "another model or length stays apart" {
    lassign [merge] result output
    set found [devices $output]
    list [lindex [dict get $found X2] 5] [dict get [parameters [dict get $found X4]] l]
} {sky130_fd_pr__nfet_01v8 0.3}

test merge_fingers-4 "capacitors, resistors and ports are kept" {
    lassign [merge] result output
    set text [helpers::read_text $output]
    lmap words {
        ".subckt core outp out_p top0_p share_a int0 vcm vss vbias gate_p\n"
        "C0 outp vcm 24.451f"
        "X5 top0_p vss sky130_fd_pr__cap_mim_m3_1 l=31.47 w=31.47"
        "X6 vbias gate_p vss sky130_fd_pr__res_high_po w=0.35 l=1.50011k"
    } {expr {[string first $words $text] >= 0}}
} {1 1 1 1}

test merge_fingers-5 "a missing netlist fails" {
    lassign [merge [file join [helpers::folder] absent.spice]] result output
    list [dict get $result code] [helpers::fails $result "cannot read"] [file exists $output]
} {1 {} 0}

test merge_fingers-6 "a garbled parameter fails" {
    set garbled [helpers::write_text [file join [helpers::folder] garbled.spice] \
        [string map {"w=2 l=0.3" "w=2x l=0.3"} [helpers::read_text $FLAT]]]
    lassign [merge $garbled] result
    list [dict get $result code] [helpers::fails $result "cannot read the number '2x'"]
} {1 {}}

test merge_fingers-7 "a schematic without the subcircuit fails" {
    set other [helpers::write_text [file join [helpers::folder] other.spice] ".subckt bias a b\n.ends bias\n"]
    lassign [merge "" $other] result
    list [dict get $result code] [helpers::fails $result "no subcircuit core"]
} {1 {}}

helpers::finish
