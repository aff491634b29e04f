# Datasheet from the sign-off runs

lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure
package require csv
package require json

namespace eval datasheet {
    # One integrate window, so the four summed windows give |sinc(4 f T)|
    variable window 25e-9

    variable ports {
        {"vdd, vss" supply "one supply for the analog blocks and the logic"}
        {"inp, inm" input "baseband input from the mixer, AC-coupled on chip; the testbench drives each through 100 ohms"}
        {iref input "10 uA reference current into the IP"}
        {vcm input "0.8 V output common-mode reference, supplied by the ADC; the testbench drives it through 100 ohms"}
        {clk input "160 MHz clock, CMOS levels"}
        {rst_n input "active-low reset"}
        {"outp, outm" output "held samples at 10 MS/s into the ADC's sampling capacitors"}
        {"adc_sample, adc_clear" output "the ADC's sampling and clearing phases; the sample is taken at the falling edge of adc_sample"}
    }

    variable chain_figures {gain_db null_depth_any_phase_db}

    # Decimation nulls: the figures of make decimation-null and the model records, and their names here
    variable null_figures {
        decimation_null_any_phase_db "10 MHz, worst phase"
        decimation_null_db "10 MHz, worse of two phases"
        null_depth_any_phase_db "40 MHz, worst phase"
        null_depth_db "40 MHz, worse of two phases"
    }
    variable null_netlists {extracted schematic}
    variable null_corners {tt ss_cold}

    variable introduction [join {
        "aitsinc is a discrete-time baseband anti-alias sampler for a radio receiver in sky130A. A pseudo-differential"
        "transconductor turns the mixer's baseband voltage on inp and inm into current and integrates it on one 2 pF"
        "capacitor bank for each 25 ns window at 40 MHz. Four consecutive banks of a group are then shorted together, so"
        "your ADC samples their summed charge on outp and outm at 10 MS/s. The summed windows filter the input by"
        "|sinc(4 f T)| with T = 25 ns, whose nulls at every multiple of 10 MHz lie exactly on the frequencies that alias"
        "onto DC at the output. The transconductor's outputs are regulated cascodes driven by gain-boost amplifiers, so"
        "the integrating node leaks little charge within a window and the nulls stay deep. A switched-capacitor CMFB"
        "holds the output common mode at your vcm, and a sequencer clocked at 160 MHz drives every switch through"
        "sky130_fd_sc_hd drivers and gives your ADC its sampling and clearing phases."
    } " "]
}

# Text and paths

proc datasheet::absolute_parts {path} {
    set parts {}
    foreach part [file split [file join [pwd] $path]] {
        if {$part eq "."} {
            continue
        }
        if {$part eq ".."} {
            if {[llength $parts] > 1} {
                set parts [lrange $parts 0 end-1]
            }
            continue
        }
        lappend parts $part
    }
    return $parts
}

# The path of a file from a folder, by name alone, without following links
proc datasheet::relative_path {path start} {
    set target [absolute_parts $path]
    set base [absolute_parts $start]
    set common 0
    foreach one $target other $base {
        if {$one ne $other || $one eq ""} {
            break
        }
        incr common
    }
    set parts [lrepeat [expr {[llength $base] - $common}] ..]
    lappend parts {*}[lrange $target $common end]
    if {[llength $parts] == 0} {
        return .
    }
    return [join $parts /]
}

# A finite double from a cell, or a failure in the words given
proc datasheet::cell_number {text unparsed unfinished} {
    set word [string trim $text]
    if {![string is double -strict $word]} {
        measure::fail $unparsed
    }
    if {[catch {expr {double($word)}} value] || abs($value) > 1.7976931348623157e308} {
        measure::fail $unfinished
    }
    return $value
}

# Limits and their rows

proc datasheet::is_number {node} {
    return [expr {[toml::kind $node] in {integer float}}]
}

proc datasheet::field {row key default} {
    set found [toml::find $row $key]
    if {$found eq ""} {
        return $default
    }
    return [toml::plain $found]
}

proc datasheet::read_limits {path} {
    set data [toml::read $path "the limits file"]
    set corners [dict create]
    set number 0
    foreach corner [toml::items $data corner $path] {
        incr number
        set name [expr {[toml::kind $corner] eq "table" ? [toml::find $corner name] : ""}]
        if {$name eq "" || [toml::kind $name] ne "string" || [toml::plain $name] eq ""
                || ![is_number [toml::find $corner vdd]] || ![is_number [toml::find $corner temp]]} {
            measure::fail "$path: corner $number needs a name, vdd and temp"
        }
        dict set corners [toml::plain $name] [toml::plain $corner]
    }
    set limits [read_rows $data $path 1]
    if {[dict size $corners] == 0} {
        measure::fail "$path holds no \[\[corner\]\] tables"
    }
    return [list $corners $limits]
}

# The rows that a configuration adds to its included limits, or none where it adds none
proc datasheet::read_project_rows {path} {
    return [read_rows [toml::read $path "the configuration"] $path 0]
}

proc datasheet::read_rows {data path required} {
    set limits {}
    set names {}
    set number 0
    foreach row [toml::items $data spec $path] {
        incr number
        if {[toml::kind $row] ne "table"} {
            measure::fail "$path: spec $number needs a name, a figure and min or max"
        }
        set name [field $row name ""]
        set figure [toml::find $row figure]
        if {$name eq "" || $figure eq "" || ([toml::find $row min] eq "" && [toml::find $row max] eq "")} {
            measure::fail "$path: spec $number needs a name, a figure and min or max"
        }
        if {[toml::kind [toml::find $row name]] ne "string" || [toml::kind $figure] ne "string"} {
            measure::fail "$path: spec $number needs a name, a figure and min or max"
        }
        foreach key {min max} {
            set bound [toml::find $row $key]
            if {$bound ne "" && ![is_number $bound]} {
                measure::fail "$path: the bounds of row $name are not numbers"
            }
        }
        if {$name in $names} {
            measure::fail "$path: row $name is given twice"
        }
        lappend names $name
        set stretch [toml::find $row stretch]
        if {$stretch ne "" && [toml::kind $stretch] ne "boolean"} {
            measure::fail "$path: stretch of row $name is neither true nor false"
        }
        set samples [field $row samples ""]
        if {$samples ne "" && [toml::kind [toml::find $row samples]] ne "integer"} {
            measure::fail "$path: samples of row $name is not a whole number"
        }
        lappend limits [dict create name $name figure [toml::plain $figure] about [field $row about ""] \
            unit [field $row unit ""] minimum [field $row min ""] maximum [field $row max ""] \
            corners [field $row corners {}] samples $samples stretch [field $row stretch 0]]
    }
    if {$required && [llength $limits] == 0} {
        measure::fail "$path holds no \[\[spec\]\] rows"
    }
    return $limits
}

proc datasheet::bench {limit} {
    return [lindex [split [dict get $limit figure] .] 0]
}

# Distance inside the nearer bound, negative when the value misses
proc datasheet::margin {limit value} {
    set margins {}
    if {[dict get $limit minimum] ne ""} {
        lappend margins [expr {$value - [dict get $limit minimum]}]
    }
    if {[dict get $limit maximum] ne ""} {
        lappend margins [expr {[dict get $limit maximum] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc datasheet::limit_text {limit} {
    set parts {}
    if {[dict get $limit minimum] ne ""} {
        lappend parts [format "at least %g" [dict get $limit minimum]]
    }
    if {[dict get $limit maximum] ne ""} {
        lappend parts [format "at most %g" [dict get $limit maximum]]
    }
    set text [join $parts " and "]
    if {[llength [dict get $limit corners]]} {
        append text " ([join [dict get $limit corners] {, }])"
    }
    if {[dict get $limit stretch]} {
        append text ", stretch"
    }
    return $text
}

# Values of the sign-off runs

proc datasheet::corner_of {value} {
    return [lindex [dict get $value where] 0]
}

proc datasheet::sample_of {value} {
    if {[regexp {\ysample ([0-9]+)\y} [dict get $value where] -> digits]} {
        scan $digits %d sample
        return $sample
    }
    return ""
}

proc datasheet::folder_of {value} {
    return [string map {" " _} [dict get $value where]]
}

# Values of values.csv, keyed by row
proc datasheet::read_values {path} {
    set lines [measure::lines [measure::read_text $path "the sign-off values"]]
    if {[llength $lines] == 0 || [lrange [csv::split [lindex $lines 0]] 0 3] ne {row where value unit}} {
        measure::fail "$path does not begin with the columns row,where,value,unit"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set cells [csv::split $line]
        if {[llength $cells] < 4} {
            measure::fail "$path line $number has [llength $cells] columns: [string range [join $cells ,] 0 79]"
        }
        lassign $cells row where text unit netlist
        set value [cell_number $text "$path line $number: value '$text' is not a number" \
            "$path line $number: value $text is not finite"]
        if {[string trim $where] eq ""} {
            measure::fail "$path line $number names no corner"
        }
        dict lappend values $row [dict create where [string trim $where] value $value unit $unit netlist $netlist]
    }
    if {[dict size $values] == 0} {
        measure::fail "$path holds no figures"
    }
    return $values
}

proc datasheet::read_report {path} {
    set text [measure::read_text $path "the sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        measure::fail "$path is not valid JSON: $report"
    }
    if {[catch {dict exists $report verdict} found] || !$found} {
        measure::fail "$path has no verdict"
    }
    return $report
}

proc datasheet::table_cells {line} {
    return [lmap cell [split [string trim $line |] |] {string trim $cell}]
}

# Status of each row of spec/table.md, keyed by the row's about text
proc datasheet::read_table_statuses {path} {
    set lines [lsearch -all -inline -glob [measure::lines [measure::read_text $path "the sign-off table"]] |*]
    if {[llength $lines] < 2 || [string first Status [lindex $lines 0]] < 0} {
        measure::fail "$path is not a sign-off table"
    }
    set header [table_cells [lindex $lines 0]]
    set row [lsearch -exact $header Row]
    set status [lsearch -exact $header Status]
    if {$row < 0 || $status < 0} {
        measure::fail "$path has no Row and Status columns"
    }
    set statuses [dict create]
    foreach line [lrange $lines 2 end] {
        set cells [table_cells $line]
        if {[llength $cells] != [llength $header]} {
            measure::fail "$path: cannot read the line [string range $line 0 79]"
        }
        dict set statuses [lindex $cells $row] [lindex $cells $status]
    }
    return $statuses
}

# Least, typical, greatest and worst value of a row, and whether it was met
proc datasheet::summarise {limit values {corners {}}} {
    set limit_corners [dict get $limit corners]
    set kept {}
    foreach value $values {
        if {![llength $limit_corners] || [corner_of $value] in $limit_corners} {
            lappend kept $value
        }
    }
    set summary [dict create limit $limit values $kept least "" typical "" greatest "" worst "" \
        status "not measured" unmeasured {} view ""]
    if {[llength $kept] == 0} {
        return $summary
    }
    set unit [dict get $limit unit]
    foreach value $kept {
        if {$unit ne "" && [dict get $value unit] ne "" && [dict get $value unit] ne $unit} {
            measure::fail "row [dict get $limit name] at [dict get $value where]: unit [dict get $value unit],\
                but $unit in the limits"
        }
    }

    # Take the first of equal values, in the order of the run
    set least [lindex $kept 0]
    set greatest $least
    set worst $least
    set met 1
    foreach value $kept {
        set number [dict get $value value]
        if {$number < [dict get $least value]} {
            set least $value
        }
        if {$number > [dict get $greatest value]} {
            set greatest $value
        }
        if {[margin $limit $number] < [margin $limit [dict get $worst value]]} {
            set worst $value
        }
        if {[margin $limit $number] < 0} {
            set met 0
        }
    }
    set typical {}
    foreach value $kept {
        if {[dict get $value where] eq "tt"} {
            lappend typical $value
        }
    }
    dict set summary least $least
    dict set summary greatest $greatest
    dict set summary worst $worst
    dict set summary typical [expr {[llength $typical] == 1 ? [lindex $typical 0] : ""}]
    if {$met} {
        dict set summary status met
    } else {
        dict set summary status [expr {[dict get $limit stretch] ? "stretch missed" : "missed"}]
    }

    # Corners or samples that the row wants and the run did not give
    set wanted [expr {[llength $limit_corners] ? $limit_corners : [dict keys $corners]}]
    set measured [lmap value $kept {corner_of $value}]
    set unmeasured {}
    if {[dict get $limit samples] ne "" && [dict get $limit samples] != 0} {
        set samples [dict get $limit samples]
        foreach corner [expr {[llength $wanted] ? $wanted : {tt}}] {
            set count 0
            foreach value $kept {
                if {[corner_of $value] eq $corner && [sample_of $value] ne ""} {
                    incr count
                }
            }
            if {$count < $samples} {
                lappend unmeasured "$corner: $count of $samples samples"
            }
        }
    } else {
        foreach corner $wanted {
            if {$corner ni $measured} {
                lappend unmeasured $corner
            }
        }
    }
    dict set summary unmeasured $unmeasured
    return $summary
}

# extracted when a cells.spice holds the core as extracted by the project, else schematic
proc datasheet::netlist_kind {path} {
    set channel [open $path r]
    fconfigure $channel -encoding iso8859-1
    set text [read $channel]
    close $channel
    if {[regexp -line {^\*[ \t\r\f\v]*core, extracted\y} $text]} {
        return extracted
    }
    return schematic
}

# Which view of the design made the row's figures
proc datasheet::view_of {summary folder} {
    set bench [bench [dict get $summary limit]]
    if {$bench eq "sequencer"} {
        return logic
    }
    if {$bench eq "flow"} {
        return flow
    }

    # The first lines of cells.spice name the core's netlist, and the values' column stands in without it
    set kinds {}
    foreach value [dict get $summary values] {
        set path [file join $folder spec $bench [folder_of $value] cells.spice]
        if {[file isfile $path]} {
            lappend kinds [netlist_kind $path]
        } elseif {[dict get $value netlist] in {layout schematic}} {
            lappend kinds [expr {[dict get $value netlist] eq "layout" ? "extracted" : "schematic"}]
        }
    }
    set names {extracted "extracted core" schematic schematic}
    set view [join [lmap kind [lsort -unique $kinds] {dict get $names $kind}] " and "]
    if {$bench eq "model"} {
        return [expr {$view ne "" ? "model against the $view" : "model"}]
    }
    return $view
}

proc datasheet::read_figures {path} {
    set figures [dict create]
    set number 0
    foreach line [measure::lines [measure::read_text $path "the log"]] {
        incr number
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name text]} {
            set problem "$path line $number: [string range [string trim $line] 0 79] is not a number"
            dict set figures $name [cell_number $text $problem $problem]
        }
    }
    return $figures
}

# Chain figures printed at each corner, from the command or post log
proc datasheet::read_chain {folder corners} {
    variable chain_figures
    set chain [dict create]
    foreach corner $corners {
        set figures [dict create]
        foreach name {command.log post.log} {
            set path [file join $folder spec chain $corner $name]
            if {[file isfile $path]} {
                set figures [dict merge $figures [read_figures $path]]
            }
        }
        if {[dict size $figures]} {
            set kept [dict create]
            foreach name $chain_figures {
                if {[dict exists $figures $name]} {
                    dict set kept $name [dict get $figures $name]
                }
            }
            dict set chain $corner $kept
        }
    }
    return $chain
}

# End of the supply ramp and release of rst_n in the typical startup run (ns), if it logged them
proc datasheet::read_release {folder} {
    set path [file join $folder spec startup tt command.log]
    if {![file isfile $path]} {
        return ""
    }
    foreach line [measure::lines [measure::read_text $path "the startup log"]] {
        if {[regexp {ramp ends at ([-+.0-9eE]+) ns, rst_n released at ([-+.0-9eE]+) ns} $line -> ramp release]} {
            set problem "$path: cannot read the times in [string range [string trim $line] 0 79]"
            return [list [cell_number $ramp $problem $problem] [cell_number $release $problem $problem]]
        }
    }
    return ""
}

# One sign-off run folder and the limits that it judged
proc datasheet::load_run {folder limits_path text {project_path ""}} {
    set folder [measure::clean_path $folder]
    if {![file isdirectory $folder]} {
        measure::fail "sign-off run folder $folder does not exist"
    }
    set report [read_report [file join $folder report.json]]
    set name [expr {[dict exists $report name] && [dict get $report name] ni {"" null}
        ? [dict get $report name] : [file tail $folder]}]
    lassign [read_limits $limits_path] corners limits
    if {$project_path ne ""} {
        set own [read_project_rows $project_path]
        set theirs [lmap limit $limits {dict get $limit name}]
        set twice {}
        foreach limit $own {
            if {[dict get $limit name] in $theirs} {
                lappend twice [dict get $limit name]
            }
        }
        if {[llength $twice]} {
            measure::fail "$project_path gives rows of $limits_path again: [join [lsort -unique $twice] {, }]"
        }
        lappend limits {*}$own
    }
    set values [read_values [file join $folder spec values.csv]]
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    if {[catch {dict size $inputs}]} {
        set inputs {}
    }

    set known [lmap limit $limits {dict get $limit name}]
    set strangers {}
    foreach row [dict keys $values] {
        if {$row ni $known} {
            lappend strangers $row
        }
    }
    set strangers [lsort -unique $strangers]
    if {[llength $strangers]} {
        measure::fail "$folder/spec/values.csv has rows that $limits_path does not hold: [join $strangers {, }]"
    }
    set summaries {}
    set measured 0
    foreach limit $limits {
        set found [expr {[dict exists $values [dict get $limit name]] ? [dict get $values [dict get $limit name]] : {}}]
        set summary [summarise $limit $found $corners]
        if {[dict get $summary status] ne "not measured"} {
            incr measured
        }
        lappend summaries $summary
    }
    if {$measured == 0} {
        measure::fail "$folder measured no row of $limits_path"
    }
    set summaries [lmap summary $summaries {dict set summary view [view_of $summary $folder]}]

    # The sign-off table must agree with the statuses found here
    set statuses [read_table_statuses [file join $folder spec table.md]]
    foreach summary $summaries {
        set about [dict get $summary limit about]
        if {$about eq "" || ![dict exists $statuses $about]} {
            continue
        }
        set theirs [dict get $statuses $about]
        set status [dict get $summary status]
        set mine [expr {[string match "stretch *" $status] ? [string range $status 8 end] : $status}]
        if {![string equal -length [string length $mine] $mine $theirs]} {
            measure::fail "row [dict get $summary limit name]: $status here, but '$theirs' in $folder/spec/table.md"
        }
    }

    set run [dict create name $name folder $folder limits_path [measure::clean_path $limits_path] text $text \
        corners $corners summaries $summaries verdict [dict get $report verdict] inputs $inputs \
        chain [read_chain $folder [dict keys $corners]] release [read_release $folder]]
    measure::progress "$folder: $measured of [llength $summaries] rows measured, verdict [dict get $report verdict]"
    return $run
}

# Model records

# Columns of a record CSV as doubles
proc datasheet::read_table {path columns} {
    set lines [measure::lines [measure::read_text $path "the model record"]]
    set header [expr {[llength $lines] ? [csv::split [lindex $lines 0]] : {}}]
    foreach column $columns {
        if {$column ni $header} {
            measure::fail "$path needs the columns [join $columns ,]"
        }
    }
    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }

    # Blank lines are skipped and not counted
    set number 1
    foreach line [lrange $lines 1 end] {
        if {$line eq ""} {
            continue
        }
        incr number
        set cells [csv::split $line]
        foreach column $columns {
            set index [lindex [lsearch -all -exact $header $column] end]
            if {$index >= [llength $cells]} {
                measure::fail "$path line $number: $column is missing"
            }
            set text [lindex $cells $index]
            set problem "$path line $number: $column '$text' is not a number"
            dict lappend table $column [cell_number $text $problem "$path line $number: $column $text is not finite"]
        }
    }
    if {[llength [dict get $table [lindex $columns 0]]] == 0} {
        measure::fail "$path holds no records"
    }
    return $table
}

# Values of a CSV whose last column is the value and whose other columns name it
proc datasheet::read_keyed {path keys what} {
    set lines [measure::lines [measure::read_text $path $what]]
    set columns [list {*}$keys value]
    if {[llength $lines] == 0 || [csv::split [lindex $lines 0]] ne $columns} {
        measure::fail "$path does not begin with the columns [join $columns ,]"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {$line eq ""} {
            continue
        }
        set cells [csv::split $line]
        if {[llength $cells] != [llength $columns]} {
            measure::fail "$path line $number has [llength $cells] columns: [string range [join $cells ,] 0 79]"
        }
        set key [lmap cell [lrange $cells 0 end-1] {string trim $cell}]
        if {[dict exists $values $key]} {
            measure::fail "$path line $number: [join $key ,] is given twice"
        }
        dict set values $key [measure::finite_number [string trim [lindex $cells end]] "$path line $number: [join $key ,]"]
    }
    if {[dict size $values] == 0} {
        measure::fail "$path holds no figures"
    }
    return $values
}

# Decimation and first nulls of the transistors beside the model's, by figure and corner
proc datasheet::load_decimation_null {path records} {
    variable null_figures
    variable null_netlists
    variable null_corners
    set transistors [read_keyed $path {netlist corner figure} "the decimation null summary"]
    set strangers {}
    set corners $null_corners
    foreach key [dict keys $transistors] {
        lassign $key netlist corner
        if {$netlist ni $null_netlists} {
            lappend strangers $netlist
        }
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    if {[llength $strangers]} {
        measure::fail "$path names netlists other than [join $null_netlists { and }]:\
            [join [lsort -unique $strangers] {, }]"
    }

    # Every figure of both netlists and the model must be there at every corner
    set model [dict get $records decimation_null]
    set missing {}
    foreach corner $corners {
        foreach {figure text} $null_figures {
            foreach netlist $null_netlists {
                if {![dict exists $transistors [list $netlist $corner $figure]]} {
                    lappend missing "$netlist $corner $figure"
                }
            }
        }
    }
    if {[llength $missing]} {
        measure::fail "$path lacks [join $missing {, }]"
    }
    foreach corner $corners {
        foreach {figure text} $null_figures {
            if {![dict exists $model [list $corner $figure]]} {
                lappend missing "$corner $figure"
            }
        }
    }
    if {[llength $missing]} {
        measure::fail "[dict get $records folder]/decimation_null.csv lacks [join $missing {, }]"
    }
    set rows {}
    foreach {figure text} $null_figures {
        foreach corner $corners {
            set row [list $text $corner]
            foreach netlist $null_netlists {
                lappend row [dict get $transistors [list $netlist $corner $figure]]
            }
            lappend rows [lappend row [dict get $model [list $corner $figure]]]
        }
    }
    measure::progress "$path: [llength $rows] null figures at [join $corners {, }], beside the model's"
    return [dict create path $path rows $rows]
}

proc datasheet::load_records {folder} {
    set folder [measure::clean_path $folder]
    if {![file isdirectory $folder]} {
        measure::fail "model record folder $folder does not exist"
    }

    # make model-records writes the tables into records/ below the model bench's own run folder
    if {![file exists [file join $folder frequency_response.csv]]
            && [file exists [file join $folder records frequency_response.csv]]} {
        set folder [file join $folder records]
    }
    set records [dict create \
        response [read_table [file join $folder frequency_response.csv] {frequency_hz gain_db sinc_db}] \
        nulls [read_table [file join $folder nulls.csv] {frequency_hz depth_db}] \
        rout [read_table [file join $folder null_depth_rout.csv] {rout_ohm depth_db depth_no_refresh_db formula_db}] \
        decimation_null [read_keyed [file join $folder decimation_null.csv] {corner figure} "the model record"]]
    set frequencies [dict get $records response frequency_hz]
    set index [lsearch -exact -real $frequencies 1e6]
    if {$index < 0} {
        measure::fail "$folder/frequency_response.csv has no point at 1 MHz"
    }
    dict set records gain_1m_db [lindex [dict get $records response gain_db] $index]
    dict set records folder $folder
    measure::progress "$folder: [llength $frequencies] response points,\
        [llength [dict get $records nulls frequency_hz]] nulls,\
        [llength [dict get $records rout rout_ohm]] resistances"
    return $records
}

# DC gain of the ideal curve, from sinc_db, or empty when sinc_db does not follow |sinc(4 f T)|
proc datasheet::sinc_dc_gain {response} {
    variable window
    set offsets {}
    foreach frequency [dict get $response frequency_hz] level [dict get $response sinc_db] {
        set argument [expr {acos(-1) * 4 * $frequency * $window}]
        set shape [expr {$argument != 0 ? abs(sin($argument) / $argument) : 1.0}]
        if {$shape > 1e-3} {
            lappend offsets [expr {$level - 20 * log10($shape)}]
        }
    }
    if {[llength $offsets] == 0
            || [tcl::mathfunc::max {*}$offsets] - [tcl::mathfunc::min {*}$offsets] > 0.05} {
        return ""
    }
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + $offset}]
    }
    return [expr {$sum / [llength $offsets]}]
}

# Text of the datasheet

proc datasheet::number {value} {
    set text [format %.4g $value]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc datasheet::cell_with_place {value} {
    if {$value eq ""} {
        return ""
    }
    set sample [sample_of $value]
    if {$sample ne ""} {
        return "[number [dict get $value value]] (sample $sample)"
    }
    return "[number [dict get $value value]] ([dict get $value where])"
}

# Least, typical and greatest cells of the specification table
proc datasheet::row_cells {summary} {
    if {[dict get $summary status] eq "not measured"} {
        return {{} {} {}}
    }
    set least [cell_with_place [dict get $summary least]]
    set greatest [cell_with_place [dict get $summary greatest]]
    set samples [dict get $summary limit samples]
    if {$samples ne "" && $samples != 0} {
        set typical "worst [cell_with_place [dict get $summary worst]] of [llength [dict get $summary values]]"
        return [list $least $typical $greatest]
    }
    set typical_value [dict get $summary typical]
    set typical [expr {$typical_value ne "" ? [number [dict get $typical_value value]] : ""}]
    if {[llength [dict get $summary values]] == 1 && $typical_value ne ""} {
        return [list "" $typical ""]
    }
    return [list $least $typical $greatest]
}

proc datasheet::status_cell {summary} {
    set text [dict get $summary status]
    if {[llength [dict get $summary unmeasured]] && $text ne "not measured"} {
        append text "; not measured at [join [dict get $summary unmeasured] {, }]"
    }
    return $text
}

# Fill a paragraph to width columns, breaking only at spaces and never inside a word
proc datasheet::wrap {text width} {
    set chunks [regexp -all -inline {[ \t\n\v\f\r]+|[^ \t\n\v\f\r]+} [regsub -all {[\t\n\v\f\r]} $text " "]]
    set lines {}
    set index 0
    set count [llength $chunks]
    while {$index < $count} {
        if {[llength $lines] && [string trim [lindex $chunks $index]] eq ""} {
            incr index
        }
        set line {}
        set length 0
        while {$index < $count && $length + [string length [lindex $chunks $index]] <= $width} {
            lappend line [lindex $chunks $index]
            incr length [string length [lindex $chunks $index]]
            incr index
        }
        if {$index < $count && ![llength $line] && [string length [lindex $chunks $index]] > $width} {
            lappend line [lindex $chunks $index]
            incr index
        }
        if {[llength $line] && [string trim [lindex $line end]] eq ""} {
            set line [lrange $line 0 end-1]
        }
        if {[llength $line]} {
            lappend lines [join $line ""]
        }
    }
    return $lines
}

proc datasheet::paragraph {text} {
    return [join [wrap $text 100] \n]
}

proc datasheet::resistance {ohms} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k} {
        if {$ohms >= $scale} {
            return [format "%g %sohm" [expr {$ohms / $scale}] $prefix]
        }
    }
    return [format "%g ohm" $ohms]
}

proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::readme_diagram {path} {
    set lines [measure::lines [measure::read_text $path "the README"]]
    set count [llength $lines]
    set heading [lsearch -regexp $lines {^## Block diagram\s*$}]
    if {$heading >= 0} {
        set opening [lsearch -start [expr {$heading + 1}] -regexp $lines {^```\s*$}]
    }
    if {$heading < 0 || $opening < 0} {
        measure::fail "$path has no block diagram under '## Block diagram'"
    }

    # Blank lines straight after the opening fence are not part of the diagram
    set first [expr {$opening + 1}]
    while {$first < $count && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    set closing [lsearch -start $first -glob $lines ```*]
    if {$closing < 0} {
        measure::fail "$path has no block diagram under '## Block diagram'"
    }
    return [string trimright [join [lrange $lines $first [expr {$closing - 1}]] \n]]
}

proc datasheet::corner_text {corner} {
    set passives typical
    if {[dict exists $corner res] || [dict exists $corner cap]} {
        set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
        set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
        set passives "$res R, $cap C"
    }
    set process [expr {[dict exists $corner process] ? [dict get $corner process] : ""}]
    return [list [dict get $corner name] $process [format "%g V" [dict get $corner vdd]] \
        [format "%g C" [dict get $corner temp]] $passives]
}

proc datasheet::extraction_hash {run} {
    dict for {path digest} [dict get $run inputs] {
        if {[string match *core_extracted.spice $path]} {
            return $digest
        }
    }
    return ""
}

proc datasheet::introduction {readme} {
    variable introduction
    return [list "# aitsinc datasheet" "" [paragraph $introduction] "" \
        "## Block diagram" "" "```" [readme_diagram $readme] "```" "" \
        [paragraph "The ADC load at the right (a CMOS switch and 1 pF per side, cleared to vcm) is the testbench's\
            model of your ADC and is not part of the IP."] ""]
}

proc datasheet::pins_section {main} {
    variable ports
    set reset "While rst_n is low, every bank is held at vcm and the switches across the input bias resistors\
        are closed, which bypasses the input high-pass during start-up."
    if {[dict get $main release] ne ""} {
        lassign [dict get $main release] ramp_end release
        append reset [format " In the startup run at tt (run: %s) the supply ramp ends at %.0f ns and rst_n\
            is released %.2f us later, with the clock running." [dict get $main text] $ramp_end \
            [expr {($release - $ramp_end) / 1e3}]]
    }
    set supplies {}
    set temperatures {}
    dict for {name corner} [dict get $main corners] {
        lappend supplies [dict get $corner vdd]
        lappend temperatures [dict get $corner temp]
    }
    set conditions [list \
        [list "supply vdd" [format "%g to %g V" [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]]] \
        [list temperature [format "%g to %g C" [tcl::mathfunc::min {*}$temperatures] \
            [tcl::mathfunc::max {*}$temperatures]]] \
        {"clock clk" "160 MHz"} \
        {"output rate" "10 MS/s on outp and outm"} \
        {"reference current iref" "10 uA"} \
        {"common-mode reference vcm" "0.8 V"} \
        {"input level of every figure" "20 mV differential peak, where a bench applies a tone"} \
        {"larger input" "a 200 mV differential peak input clips the output and fails the SINAD rows: SINAD\
            24.4 dB at tt, the gm outputs swinging from 0.08 to 1.43 V (run: the 1 MHz transient of the chain\
            bench at tt in the run of .ci/run on a clean clone of commit 922d533, rerun with the tone at 200 mV,\
            extracted core)"}]
    set corners [lmap corner [dict values [dict get $main corners]] {corner_text $corner}]
    return [list "## Pins and operating conditions" "" \
        [markdown_table {port direction description} $ports] "" \
        [markdown_table {condition value} $conditions] "" \
        [paragraph "The sign-off rows are judged at these corners, which span the supply and temperature ranges:"] "" \
        [markdown_table {corner process vdd temperature "resistors and capacitors"} $corners] "" \
        [paragraph $reset] ""]
}

proc datasheet::run_notes {runs} {
    set notes {}
    set meanings {PASS "every check passed"
        OPEN "everything that failed is on the list of open items (signoff/pending)"}
    set hashes [dict create]
    foreach run $runs {
        set verdict [dict get $run verdict]
        set note "The verdict of the [dict get $run name] run is $verdict"
        if {[dict exists $meanings $verdict]} {
            append note ", so [dict get $meanings $verdict]."
        } else {
            append note .
        }
        lappend notes $note
        dict set hashes [dict get $run name] [extraction_hash $run]
    }
    set known [lsort -unique [lsearch -all -inline -not -exact [dict values $hashes] ""]]
    if {[llength $known] == 1 && [llength $runs] > 1} {
        lappend notes "Both runs simulated the same extracted netlist (SHA-256 [string range [lindex $known 0] 0 11])."
    } elseif {[llength $known] > 1} {
        set named {}
        dict for {name digest} $hashes {
            if {$digest ne ""} {
                lappend named "$name [string range $digest 0 11]"
            }
        }
        lappend notes "The runs simulated different extracted netlists: [join $named {, }]."
    }
    return [paragraph [join $notes " "]]
}

proc datasheet::specification_section {runs plots} {
    set main [lindex $runs 0]
    set every {}
    foreach run $runs {
        lappend every {*}[dict get $run summaries]
    }
    set limits_names [join [lmap run $runs {string cat ` [dict get $run limits_path] `}] " and "]
    set sources "The table holds every row of $limits_names, and the rows that the configurations add to them,\
        which the project holds itself. The transistor figures of the sampler come from\
        `signoff run signoff/[dict get $main name].toml` (run: [dict get $main text], folder\
        `[dict get $main folder]`), which simulates the drawn core as extracted from its layout with\
        capacitance only, and cmfb, bias and drivers as schematics."
    foreach other [lrange $runs 1 end] {
        append sources " The rows of the [dict get $other name] configuration come from\
            `signoff run signoff/[dict get $other name].toml` (run: [dict get $other text], folder\
            `[dict get $other folder]`)."
    }
    set lines [list "## Specifications" "" [paragraph $sources] "" \
        [paragraph "Min and max are taken over the corners of each row, with the corner that gave them, and\
            typical is the tt value. The mismatch rows run fixed-seed samples at tt, so their min and max span\
            the samples and the typical column gives the worst sample. The view says what was simulated: the\
            extracted core, the real-number model, the sequencer's logic, or the sequencer's place-and-route\
            flow. A stretch row gates nothing."] ""]

    set rows {}
    foreach summary $every {
        set limit [dict get $summary limit]
        lassign [row_cells $summary] least typical greatest
        lappend rows [list "`[dict get $limit name]`" [dict get $limit about] [limit_text $limit] $least $typical \
            $greatest [dict get $limit unit] [dict get $summary view] [status_cell $summary]]
    }
    lappend lines [markdown_table {row "what it is" limit min "typical (tt)" max unit view status} $rows] ""
    if {"noise" in [lmap summary $every {bench [dict get $summary limit]}]} {
        lappend lines [paragraph "The noise row is an estimate from an ngspice .noise analysis with the integrate\
            path held on, not a measurement of the sampled output."] ""
    }
    if {"power" in [lmap summary $every {bench [dict get $summary limit]}]} {
        lappend lines [paragraph "The power figure reads low: the standard cells of the drivers and the routed\
            sequencer are the kit's sky130_fd_sc_hd netlists, which carry no junction areas and no wiring\
            capacitance, and the routed sequencer's parasitics are not simulated."] ""
    }
    lappend lines [run_notes $runs] ""

    # Chain figures that no row judges
    set chain [dict get $main chain]
    if {[dict size $chain]} {
        set corners {}
        foreach corner [dict keys [dict get $main corners]] {
            if {[dict exists $chain $corner]} {
                lappend corners $corner
            }
        }
        set table {}
        foreach {name text unit} {gain_db "gain, input to output at 1 MHz" dB
                null_depth_any_phase_db "first null depth at the worst phase" dB} {
            set row [list $text]
            foreach corner $corners {
                lappend row [expr {[dict exists $chain $corner $name] ? [number [dict get $chain $corner $name]] : ""}]
            }
            lappend table [lappend row $unit]
        }
        lappend lines "### Chain figures without a row" "" \
            [paragraph [join [list "The chain bench prints these beside its rows, in the same run (run: [dict get $main text],\
                extracted core). The null depth rows take the worse of two tone phases 90 degrees apart. The\
                worst-phase figure combines both and can read up to 3 dB lower, so quote margins on it." \
                {*}[phase_notes $every $chain]]]] "" \
            [markdown_table [list figure {*}$corners unit] $table] ""
    } else {
        lappend lines [paragraph "The run folder [dict get $main folder] holds no chain logs, so the chain's gain\
            and worst-phase null depth are not shown."] ""
    }
    foreach {name title} {null_depth "First null depth by corner" sinad "SINAD by corner"} {
        if {[dict exists $plots $name]} {
            lappend lines "!\[$title, extracted core, run: [dict get $main text]\]([dict get $plots $name])" ""
        }
    }
    return $lines
}

# The null depth rows' figure is the worse of the chain bench's two tone phases, and the residue
# follows where the pair starts against the windows: name each corner where a row is met at the
# bench's phases while the worst phase misses it. A corner with a null depth and no worst-phase
# figure cannot be judged, and fails.
proc datasheet::phase_notes {summaries chain} {
    set starts [lmap {phase start} $bench::TONE_START {regsub {n$} $start " ns"}]
    set notes {}
    foreach summary $summaries {
        set limit [dict get $summary limit]
        set bound [dict get $limit minimum]
        if {[dict get $limit figure] ne "chain.null_depth_db" || $bound eq ""} {
            continue
        }
        foreach value [dict get $summary values] {
            set corner [corner_of $value]
            if {![dict exists $chain $corner null_depth_any_phase_db]} {
                measure::fail "row [dict get $limit name] has a null depth at $corner, but the chain logs there\
                    give no null_depth_any_phase_db"
            }
            set worst [dict get $chain $corner null_depth_any_phase_db]
            if {[dict get $value value] >= $bound && $worst < $bound} {
                set kind [expr {[dict get $limit stretch] ? "a stretch row, " : ""}]
                set unit [dict get $limit unit]
                lappend notes "At $corner the `[dict get $limit name]` row (${kind}at least [format %g $bound] $unit)\
                    is met only at the chain bench's tone phase, its two 40 MHz tones starting at their peaks at\
                    [join $starts { and }], and missed at other phases, with [number $worst] $unit at the worst\
                    phase."
            }
        }
    }
    return $notes
}

proc datasheet::rout_text {rout} {
    set ohms [dict get $rout rout_ohm]
    set depths [dict get $rout depth_db]
    set formula [dict get $rout formula_db]
    set capacitance [expr {10 ** ([lindex $formula 0] / 20.0) / (2 * acos(-1) * 40e6 * [lindex $ohms 0])}]
    set text [format "While the leak through the gm's low-frequency output resistance R dominates, the first null\
        depth follows 20 log10(2 pi 40 MHz R C), with C the model's bank capacitance (%.3g pF)." \
        [expr {$capacitance * 1e12}]]
    append text " At [resistance [lindex $ohms 0]] the model reads [number [lindex $depths 0]] dB against\
        [number [lindex $formula 0]] dB by the formula. At [resistance [lindex $ohms end]] it reads\
        [number [lindex $depths end]] dB with the CMFB refresh and\
        [number [lindex [dict get $rout depth_no_refresh_db] end]] dB without it, against\
        [number [lindex $formula end]] dB by the formula."

    # Name where the sweep flattens, when it does so before its last point
    set last [lindex $depths end]
    set flat [llength $depths]
    for {set index [expr {[llength $depths] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $depths $index] - $last) > 1} {
            break
        }
        set flat $index
    }
    if {$flat > 0 && $flat < [llength $ohms] - 1} {
        append text " From [resistance [lindex $ohms $flat]] up, the depth with the refresh stays within 1 dB of\
            that value, so the leak no longer sets it there."
    }
    return [paragraph $text]
}

proc datasheet::model_section {records folder run_text plots} {
    set response [dict get $records response]
    set passband {}
    set ideal [dict create]
    foreach frequency [dict get $response frequency_hz] gain [dict get $response gain_db] \
            sinc [dict get $response sinc_db] {
        if {$frequency <= 4e6} {
            lappend passband $frequency $gain
        }
        dict set ideal $frequency $sinc
    }
    if {[llength $passband] == 0} {
        measure::fail "$folder/frequency_response.csv has no point at or below 4 MHz"
    }
    lassign [lrange $passband 0 1] low low_gain
    lassign [lrange $passband end-1 end] high high_gain
    set gain_1m [dict get $records gain_1m_db]
    set lines [list "## Frequency response and nulls (model)" "" \
        [paragraph "These records come from the real-number SystemVerilog model in model/ (run: $run_text,\
            folder `$folder`). The model carries the windowed integration with the output leak, the window\
            overlap, the CMFB refresh share, group sharing, incomplete reset, the ADC load, the input high-pass\
            and the coupling of the bank top plates and the share bus to the gm outputs, with parameters from\
            block benches of the transistors and the netlist they simulate."] "" \
        [paragraph [format "The model's gain is %s dB at %g MHz, %s dB at 1 MHz and %s dB at %g MHz, against %s dB\
            for the ideal sinc with the same DC gain. A tone at a multiple of 10 MHz aliases onto DC, and its depth\
            is its residue at the worst phase against an equal 1 MHz tone. The level in the table is the gain at\
            1 MHz less the depth, as drawn in the plot." [number $low_gain] [expr {$low / 1e6}] [number $gain_1m] \
            [number $high_gain] [expr {$high / 1e6}] [number [dict get $ideal $high]]]] ""]
    if {[dict exists $plots response]} {
        lappend lines "!\[Frequency response, model, run: $run_text\]([dict get $plots response])" ""
    }
    set nulls [dict get $records nulls]
    set table {}
    foreach frequency [dict get $nulls frequency_hz] depth [dict get $nulls depth_db] {
        lappend table [list [format "%g MHz" [expr {$frequency / 1e6}]] [number $depth] \
            [number [expr {$gain_1m - $depth}]]]
    }
    lappend lines [markdown_table {null "depth (dB)" "level (dB)"} $table] "" [rout_text [dict get $records rout]] ""
    if {[dict exists $plots rout]} {
        lappend lines "!\[Null depth against output resistance, model, run: $run_text\]([dict get $plots rout])" ""
    }
    return $lines
}

proc datasheet::decimation_null_section {nulls records options} {
    set text "A tone at a multiple of 10 MHz aliases onto DC at 10 MS/s, where the sum of four windows nulls\
        it, and 40 MHz is the first null of each window as well. Each depth is the tone's residue at the output\
        against an equal 1 MHz tone, either at the worst phase, from the root of the sum of the squares of the\
        residues at two phases 90 degrees apart, or at the worse of those two phases. The extracted-core and\
        schematic columns come from transistor runs of the chain's deck by `make decimation-null` (run:\
        [dict get $options decimation-null-run], file `[dict get $nulls path]`). The model column comes from\
        the model records (run: [dict get $options records-run], file\
        `[dict get $records folder]/decimation_null.csv`), whose parameters include the couplings of the bank\
        top plates and the share bus to the gm outputs in the netlist of the model bench."
    set rows [lmap row [dict get $nulls rows] {
        list {*}[lrange $row 0 1] {*}[lmap value [lrange $row 2 end] {number $value}]
    }]
    return [list "## Decimation nulls (transistors and model)" "" [paragraph $text] "" \
        [markdown_table {null corner "extracted core (dB)" "schematic (dB)" "model (dB)"} $rows] ""]
}

proc datasheet::write_datasheet {path runs records nulls options plots} {
    set path [measure::clean_path $path]
    set folder [file dirname $path]
    set relative [dict map {name plot} $plots {relative_path $plot $folder}]
    set sources {}
    foreach run $runs {
        lappend sources [list "rows of `[dict get $run limits_path]`" \
            "`signoff run signoff/[dict get $run name].toml`, `[dict get $run folder]`" \
            [dict get $run text] [dict get $run verdict]]
    }
    lappend sources [list "frequency response, nulls, null depth against R" \
        "model records, `[dict get $records folder]`" [dict get $options records-run] ""]
    lappend sources [list "decimation nulls of the transistors" \
        "`make decimation-null`, `[dict get $nulls path]`" [dict get $options decimation-null-run] ""]

    set lines [list "<!-- Generated by tools/datasheet.tcl (make datasheet) from the runs named below.\
        Do not edit it by hand. -->" ""]
    lappend lines {*}[introduction [dict get $options readme]]
    lappend lines {*}[pins_section [lindex $runs 0]]
    lappend lines {*}[specification_section $runs $relative]
    lappend lines {*}[model_section $records [dict get $records folder] [dict get $options records-run] $relative]
    lappend lines {*}[decimation_null_section $nulls $records $options]
    lappend lines "## Layout" "" \
        [paragraph "The core (gm, the four boost amplifiers and the bank array) is drawn by layout/core.tcl, and\
            `make layout-png` draws this picture from its GDS. The cmfb, bias and drivers are not drawn, and the\
            sequencer is placed and routed on sky130hd by `make sequencer-flow`."] "" \
        "!\[core layout\]([relative_path [dict get $options layout-png] $folder])" "" \
        "## Sources" "" [markdown_table {figures "made by" run verdict} $sources] ""

    file mkdir $folder
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel [join $lines \n]
    close $channel
    set count 0
    foreach run $runs {
        incr count [llength [dict get $run summaries]]
    }
    measure::progress "$path written, $count rows"
}

# Plots, drawn by gnuplot from data files

proc datasheet::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# Terminal, margins, title and caption of an 800 x 500 picture
proc datasheet::plot_head {png title caption margins} {
    lassign $margins left right
    return [join [list \
        "set terminal pngcairo size 800,500 noenhanced font [quote {DejaVu Sans,9}]" \
        "set output [quote $png]" \
        "set lmargin at screen $left" \
        "set rmargin at screen $right" \
        "set tmargin at screen 0.83" \
        "set bmargin at screen 0.1" \
        "set label 1 [quote $title] at screen 0.5,0.965 center font [quote {,12}]" \
        "set label 2 [quote [join [wrap $caption 120] \n]] at screen 0.5,0.91 center font [quote {,7.5}]" \
        "set border lw 0.8"] \n]
}

# Run one gnuplot script, and keep its picture only when gnuplot succeeds
proc datasheet::draw {work name script data target} {
    set base [file join $work $name]
    foreach {suffix text} [list .dat $data .gp "$script\n"] {
        set channel [open $base$suffix w]
        puts -nonewline $channel $text
        close $channel
    }
    if {[catch {exec gnuplot $base.gp 2>@1} output]} {
        measure::fail "gnuplot failed on the $name plot: [string trim $output]"
    }
    if {[regexp -nocase -line {^.*warning.*$} $output found]} {
        measure::fail "gnuplot warned on the $name plot: $found"
    }
    set channel [open $base.png rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        measure::fail "gnuplot wrote no PNG picture for the $name plot"
    }
    file mkdir [file dirname $target]
    file rename -force $base.png $target
    measure::progress "$target written"
}

# Blocks of a gnuplot data file, two blank lines apart
proc datasheet::blocks {blocks} {
    set text ""
    foreach block $blocks {
        foreach row $block {
            append text [join $row " "] \n
        }
        append text \n\n
    }
    return $text
}

proc datasheet::corner_plot {work name path title text corners series limits unit} {
    set data [file join $work $name.dat]
    set colours {#1f77b4 #ff7f0e #2ca02c}
    set points {7 13 5}
    set sizes {1.6 2.0 1.6}
    set blocks {}
    set plots {}
    set levels {}
    foreach limit $limits {
        foreach key {minimum maximum} {
            if {[dict get $limit $key] ne ""} {
                lappend levels [dict get $limit $key]
            }
        }
    }

    # Series side by side at each corner, with their values above them
    set count [llength $series]
    set number 0
    foreach entry $series {
        lassign $entry label marker values
        set offset [expr {-0.12 * ($count - 1) + 0.24 * $number}]
        set rows {}
        set index 0
        foreach corner $corners {
            if {[dict exists $values $corner]} {
                set value [dict get $values $corner]
                lappend rows [list [expr {$index + $offset}] $value [format %.1f $value]]
                lappend levels $value
            }
            incr index
        }
        if {[llength $rows]} {
            set block [llength $blocks]
            lappend blocks $rows
            lappend plots "[quote $data] index $block using 1:2 with points pt [lindex $points $number]\
                ps [lindex $sizes $number] lc rgb [quote [lindex $colours $number]] title [quote $label]" \
                "[quote $data] index $block using 1:2:3 with labels offset 0,0.9 font [quote {,8}] notitle"
        }
        incr number
    }

    # Bounds of the rows, each across the corners it holds
    foreach limit $limits {
        set span [expr {[llength [dict get $limit corners]] ? [dict get $limit corners] : $corners}]
        set indices {}
        foreach corner $span {
            if {[set index [lsearch -exact $corners $corner]] >= 0} {
                lappend indices $index
            }
        }
        if {![llength $indices]} {
            continue
        }
        set from [expr {[tcl::mathfunc::min {*}$indices] - 0.4}]
        set to [expr {[tcl::mathfunc::max {*}$indices] + 0.4}]
        foreach key {minimum maximum} {
            set bound [dict get $limit $key]
            if {$bound eq ""} {
                continue
            }
            set label [format "%s: %g %s" [dict get $limit name] $bound [dict get $limit unit]]
            if {[llength [dict get $limit corners]]} {
                append label " at [join [dict get $limit corners] {, }]"
            }
            set style "lc rgb [quote #d62728] lw 1.2 dt 1"
            if {[dict get $limit stretch]} {
                append label " (stretch)"
                set style "lc rgb [quote #2ca02c] lw 1.2 dt 2"
            }
            set block [llength $blocks]
            lappend blocks [list [list $from $bound] [list $to $bound]]
            lappend plots "[quote $data] index $block using 1:2 with lines $style title [quote $label]"
        }
    }
    set tics [join [lmap corner $corners {format "%s %d" [quote $corner] [lsearch -exact $corners $corner]}] ", "]
    set script [join [list [plot_head [file join $work $name.png] $title $text {0.08 0.68}] \
        "set xtics ($tics)" \
        "set xrange \[-0.6:[expr {[llength $corners] - 0.4}]\]" \
        "set yrange \[[expr {[tcl::mathfunc::min {*}$levels] - 4}]:[expr {[tcl::mathfunc::max {*}$levels] + 4}]\]" \
        "set ylabel [quote $unit]" \
        "set grid ytics lt 1 lc rgb [quote #d9d9d9] lw 0.8" \
        "set key at screen 0.70,0.83 left top Left reverse samplen 2 font [quote {,8}]" \
        "plot [join $plots ", \\\n    "]"] \n]
    return [draw $work $name $script [blocks $blocks] $path]
}

proc datasheet::response_plot {work path records main gains depths} {
    variable window
    set data [file join $work response.dat]
    set response [dict get $records response]
    set nulls [dict get $records nulls]
    set gain_1m [dict get $records gain_1m_db]
    set blocks {}
    set plots {}

    # Draw the ideal curve between the recorded points where sinc_db follows it
    set dc_gain [sinc_dc_gain $response]
    if {$dc_gain ne ""} {
        set count 4000
        set rows {}
        for {set index 0} {$index < $count} {incr index} {
            set frequency [expr {1e5 * (2e8 / 1e5) ** ($index / double($count - 1))}]
            set argument [expr {acos(-1) * 4 * $frequency * $window}]
            lappend rows [list $frequency [expr {$dc_gain + 20 * log10(max(abs(sin($argument) / $argument), 1e-9))}]]
        }
        lappend blocks $rows
        lappend plots "[quote $data] index 0 using 1:2 with lines lc rgb [quote #999999] lw 0.8\
            title [quote {ideal |sinc(4 f T)|, T = 25 ns}]"
    } else {
        measure::progress "sinc_db does not follow |sinc(4 f T)|, so only its points are drawn"
        lappend blocks [lmap frequency [dict get $response frequency_hz] level [dict get $response sinc_db] {
            list $frequency $level
        }]
        lappend plots "[quote $data] index 0 using 1:2 with points pt 2 ps 1 lc rgb [quote #808080]\
            title [quote {ideal sinc (sinc_db)}]"
    }
    lappend blocks [lmap frequency [dict get $response frequency_hz] gain [dict get $response gain_db] {
        list $frequency $gain
    }]
    lappend plots "[quote $data] index 1 using 1:2 with points pt 7 ps 0.8 lc rgb [quote #1f77b4]\
        title [quote {model, tones clear of the nulls}]"
    set low {}
    set rows {}
    foreach frequency [dict get $nulls frequency_hz] depth [dict get $nulls depth_db] {
        lappend rows [list $frequency [expr {$gain_1m - $depth}]]
        lappend low [expr {$gain_1m - $depth}]
    }
    lappend blocks $rows
    lappend plots "[quote $data] index 2 using 1:2 with points pt 11 ps 1.2 lc rgb [quote #1f77b4]\
        title [quote {model null: 1 MHz gain less its depth}]"

    # Overlay the transistor points at each corner
    set colours {#ff7f0e #9467bd #d62728 #8c564b}
    set index 0
    foreach corner [dict keys [dict get $main corners]] {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        incr index
        if {![dict exists $gains $corner]} {
            continue
        }
        set gain [dict get $gains $corner]
        set rows [list [list 1e6 $gain]]
        if {[dict exists $depths $corner]} {
            set level [expr {$gain - [dict get $depths $corner]}]
            lappend rows [list 40e6 $level]
            lappend low $level
        }
        lappend plots "[quote $data] index [llength $blocks] using 1:2 with points pt 4 ps 1.4 lw 1.5\
            lc rgb [quote $colour] title [quote "extracted core, $corner: 1 MHz gain, 40 MHz null"]"
        lappend blocks $rows
    }
    set top [tcl::mathfunc::max {*}[dict get $response gain_db]]
    set script [join [list \
        [plot_head [file join $work response.png] "Frequency response, inp-inm to outp-outm at 10 MS/s" \
            "Model records (run: [dict get $records run]). Squares: extracted core, sign-off\
            (run: [dict get $main text])." {0.09 0.97}] \
        "set logscale x" \
        "set format x [quote %.0s%c]" \
        "set xrange \[9e4:2.2e8\]" \
        "set yrange \[[expr {[tcl::mathfunc::min {*}$low] - 12}]:[expr {$top + 8}]\]" \
        "set xlabel [quote {input frequency (Hz)}]" \
        "set ylabel [quote {gain, input to output (dB)}]" \
        "set grid xtics mxtics ytics lt 1 lc rgb [quote #d9d9d9] lw 0.8, lt 1 lc rgb [quote #ececec] lw 0.6" \
        "set key bottom left Left reverse samplen 2 font [quote {,7.5}] box lc rgb [quote #cccccc] opaque" \
        "plot [join $plots ", \\\n    "]"] \n]
    return [draw $work response $script [blocks $blocks] $path]
}

proc datasheet::rout_plot {work path records} {
    set data [file join $work rout.dat]
    set rout [dict get $records rout]
    set ohms [dict get $rout rout_ohm]
    set rows [lmap ohm $ohms formula [dict get $rout formula_db] depth [dict get $rout depth_db] \
        bare [dict get $rout depth_no_refresh_db] {list $ohm $formula $depth $bare}]
    set levels [concat [dict get $rout depth_db] [dict get $rout depth_no_refresh_db]]
    set bottom [tcl::mathfunc::min {*}$levels [lindex [dict get $rout formula_db] 0]]
    set plots [list \
        "[quote $data] using 1:2 with lines lc rgb [quote #808080] lw 1.5 title [quote {formula 1/(2 pi 40 MHz R C)}]" \
        "[quote $data] using 1:3 with linespoints pt 7 ps 1.2 lc rgb [quote #1f77b4] lw 1.5\
            title [quote {model, CMFB refresh on}]" \
        "[quote $data] using 1:4 with linespoints pt 4 ps 1.2 dt 2 lc rgb [quote #ff7f0e] lw 1.5\
            title [quote {model, no CMFB refresh}]"]
    set script [join [list \
        [plot_head [file join $work rout.png] "First null (40 MHz) depth against the gm output resistance" \
            "Model records (run: [dict get $records run])." {0.09 0.97}] \
        "set logscale x" \
        "set format x [quote %.0s%c]" \
        "set xrange \[[expr {[tcl::mathfunc::min {*}$ohms] / 1.6}]:[expr {[tcl::mathfunc::max {*}$ohms] * 1.6}]\]" \
        "set yrange \[[expr {$bottom - 5}]:[expr {[tcl::mathfunc::max {*}$levels] + 25}]\]" \
        "set xlabel [quote {gm output resistance R (ohm)}]" \
        "set ylabel [quote {first null depth, worst phase (dB)}]" \
        "set grid xtics mxtics ytics lt 1 lc rgb [quote #d9d9d9] lw 0.8, lt 1 lc rgb [quote #ececec] lw 0.6" \
        "set key top left Left reverse samplen 3 font [quote {,8}] box lc rgb [quote #cccccc] opaque" \
        "plot [join $plots ", \\\n    "]"] \n]
    return [draw $work rout $script [blocks [list $rows]] $path]
}

# Values at each corner of the every-corner row on a figure
proc datasheet::row_values {run figure} {
    foreach summary [dict get $run summaries] {
        set limit [dict get $summary limit]
        if {[dict get $limit figure] eq $figure && [llength [dict get $summary values]]
                && ![llength [dict get $limit corners]]} {
            set values [dict create]
            foreach value [dict get $summary values] {
                dict set values [corner_of $value] [dict get $value value]
            }
            return $values
        }
    }
    return {}
}

proc datasheet::row_limits {run figure} {
    set limits {}
    foreach summary [dict get $run summaries] {
        if {[dict get $summary limit figure] eq $figure} {
            lappend limits [dict get $summary limit]
        }
    }
    return $limits
}

proc datasheet::chain_values {run name} {
    set values [dict create]
    dict for {corner figures} [dict get $run chain] {
        if {[dict exists $figures $name]} {
            dict set values $corner [dict get $figures $name]
        }
    }
    return $values
}

proc datasheet::write_plots {folder runs records} {
    if {[auto_execok gnuplot] eq ""} {
        measure::fail "the plots need gnuplot, which is not on the path; install gnuplot-nox, or give --no-plots"
    }
    set main [lindex $runs 0]
    set folder [measure::clean_path $folder]
    file mkdir $folder
    set plots [dict create]
    foreach name {response null_depth sinad rout} {
        dict set plots $name [file join $folder datasheet_$name.png]
    }
    set base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $base "datasheet-plots-[pid]"]
    file delete -force $work
    file mkdir $work

    set corners [dict keys [dict get $main corners]]
    set source "Extracted core, sign-off (run: [dict get $main text])."
    set depths [row_values $main chain.null_depth_db]
    set worst_phase [chain_values $main null_depth_any_phase_db]
    set sinad [row_values $main chain.sinad_db]
    set gains [row_values $main chain.gain_db]
    if {![dict size $gains]} {
        set gains [chain_values $main gain_db]
    }

    # Draw in a scratch folder, which goes whether gnuplot succeeds or not
    try {
        response_plot $work [dict get $plots response] $records $main $gains $depths
        if {[dict size $depths] || [dict size $worst_phase]} {
            corner_plot $work null_depth [dict get $plots null_depth] "First null (40 MHz) depth by corner" \
                $source $corners [list [list "worse of two phases (rows)" o $depths] \
                [list "worst phase (chain log)" D $worst_phase]] [row_limits $main chain.null_depth_db] "depth (dB)"
        } else {
            dict unset plots null_depth
        }
        if {[dict size $sinad]} {
            corner_plot $work sinad [dict get $plots sinad] "SINAD at 10 MS/s, 1 MHz tone, by corner" $source \
                $corners [list [list "SINAD (rows)" o $sinad]] [row_limits $main chain.sinad_db] "SINAD (dB)"
        } else {
            dict unset plots sinad
        }
        rout_plot $work [dict get $plots rout] $records
    } finally {
        file delete -force $work
    }

    # Remove a picture left by an earlier run, so that the folder holds only what this run drew
    foreach name {null_depth sinad} {
        if {![dict exists $plots $name]} {
            measure::progress "[dict get $main folder] has no chain figures for datasheet_$name.png, so it is not drawn"
            file delete [file join $folder datasheet_$name.png]
        }
    }
    return $plots
}

proc datasheet::main {argv} {
    set options [measure::arguments {
        {run text}
        {core-run text ""}
        {records-run text}
        {decimation-null-run text}
        {decimation-null text build/records/decimation_null/summary.csv}
        {signoff text build/signoff/aitsinc}
        {limits text signoff/aitsinc.limits.toml}
        {project text signoff/aitsinc.toml}
        {core-signoff text build/signoff/core}
        {core-limits text signoff/core.limits.toml}
        {core-project text signoff/core.toml}
        {records text build/records/model}
        {readme text README.md}
        {layout-png text doc/core_layout.png}
        {out text doc/datasheet.md}
        {plots text doc}
        {no-plots flag}
    } $argv]
    measure::no_words $options
    foreach name {run records-run decimation-null-run} {
        if {[string trim [dict get $options $name]] eq ""} {
            measure::fail "--$name must name the run"
        }
    }
    if {![file isfile [dict get $options layout-png]]} {
        measure::fail "layout picture [dict get $options layout-png] does not exist"
    }

    set core_run [dict get $options core-run]
    if {$core_run eq ""} {
        set core_run [dict get $options run]
    }
    set runs [list \
        [load_run [dict get $options signoff] [dict get $options limits] [dict get $options run] \
            [dict get $options project]] \
        [load_run [dict get $options core-signoff] [dict get $options core-limits] $core_run \
            [dict get $options core-project]]]
    set records [load_records [dict get $options records]]
    dict set records run [dict get $options records-run]
    set nulls [load_decimation_null [dict get $options decimation-null] $records]
    set plots [expr {[dict get $options no-plots] ? {} : [write_plots [dict get $options plots] $runs $records]}]
    write_datasheet [dict get $options out] $runs $records $nulls $options $plots
}

# Run as a script, not when the tests source it for its procedures
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    measure::run {datasheet::main $argv}
}
