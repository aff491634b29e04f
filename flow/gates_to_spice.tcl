#!/usr/bin/env tclsh
# Gate netlist to SPICE subcircuit
# Usage: tclsh flow/gates_to_spice.tcl NETLIST.json CELLS.spice OUT.spice

package require json

lassign $argv json_file cell_library out_file
if {$out_file eq ""} {
    puts stderr "usage: gates_to_spice.tcl NETLIST.json CELLS.spice OUT.spice"
    exit 2
}

# Subcircuit ports, in order, and the design port bit each one takes
set ports {vdd vss clk rst_n}
set port_bits [dict create clk {clk 0} rst_n {rst_n 0}]
for {set k 0} {$k < 8} {incr k} {
    lappend ports s_int$k
    dict set port_bits s_int$k [list integrate $k]
}
foreach name {share_a share_b reset_a reset_b adc_sample adc_clear cmfb_1 cmfb_2} {
    lappend ports s_$name
    dict set port_bits s_$name [list $name 0]
}

# Read the kit's pin order for every cell
set pin_order [dict create]
set handle [open $cell_library]
while {[gets $handle line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order $cell [string trim $pins]
    }
}
close $handle
puts "gates_to_spice: [dict size $pin_order] kit cells read"

set handle [open $json_file]
set netlist [json::json2dict [read $handle]]
close $handle
set module [dict get $netlist modules sequencer]

# Name every net bit, preferring the design port, then a visible wire name
set bit_name [dict create 0 vss 1 vdd]
dict for {subckt_port design} $port_bits {
    lassign $design port index
    set bits [dict get $module ports $port bits]
    set bit [lindex $bits $index]
    if {[dict exists $bit_name $bit]} {
        puts stderr "gates_to_spice: $subckt_port shares net $bit with [dict get $bit_name $bit]"
        exit 1
    }
    dict set bit_name $bit $subckt_port
}
dict for {wire info} [dict get $module netnames] {
    if {[dict get $info hide_name]} continue
    set bits [dict get $info bits]
    set width [llength $bits]
    for {set k 0} {$k < $width} {incr k} {
        set bit [lindex $bits $k]
        if {[dict exists $bit_name $bit]} continue
        set label [regsub -all {[^A-Za-z0-9_]} $wire _]
        if {$width > 1} { append label _$k }
        dict set bit_name $bit n_$label
    }
}

proc net_of {bit} {
    global bit_name
    if {[dict exists $bit_name $bit]} { return [dict get $bit_name $bit] }
    return n$bit
}

# Write the subcircuit with kit pin order and power pins on the rails
set lines {}
set count 0
dict for {cell_name cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $pin_order $type]} {
        puts stderr "gates_to_spice: $type is not a kit cell"
        exit 1
    }
    set connections [dict get $cell connections]
    set nets {}
    foreach pin [dict get $pin_order $type] {
        switch -- $pin {
            VPWR - VPB { lappend nets vdd }
            VGND - VNB { lappend nets vss }
            X {
                # The clock tree's load cells leave their output open
                if {![dict exists $connections $pin]} {
                    lappend nets open_[regsub -all {[^A-Za-z0-9_]} $cell_name _]
                    continue
                }
                lappend nets [net_of [lindex [dict get $connections $pin] 0]]
            }
            default {
                if {![dict exists $connections $pin]} {
                    puts stderr "gates_to_spice: $cell_name has no pin $pin"
                    exit 1
                }
                lappend nets [net_of [lindex [dict get $connections $pin] 0]]
            }
        }
    }
    incr count
    lappend lines "x$count [join $nets] $type"
}

set handle [open $out_file w]
puts $handle "* aitsinc sequencer in sky130_fd_sc_hd cells, from [file tail $json_file]\n"
puts $handle ".subckt sequencer [join $ports]"
foreach line [lsort -dictionary $lines] {
    puts $handle $line
}
puts $handle ".ends sequencer"
close $handle
puts "gates_to_spice: $count cells written to $out_file"
