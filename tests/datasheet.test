# Tests of the datasheet's figures

source [file join [file dirname [info script]] helpers.tcl]
source [file join $ROOT tools datasheet.tcl]

set LIMITS {
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain"
figure = "chain.gain_db"
min = 10
unit = "dB"
about = "gain at 1 MHz"

[[spec]]
name = "spur"
figure = "mismatch.spur_dbc"
max = -50
corners = ["tt"]
samples = 3
unit = "dBc"
about = "interleave spur, worst sample"

[[spec]]
name = "depth_stretch"
figure = "chain.null_depth_db"
min = 60
stretch = true
unit = "dB"
about = "first null depth, stretch"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 2
corners = ["tt"]
unit = "mW"
about = "supply power"

[[spec]]
name = "setup"
figure = "flow.setup_slack_ns"
min = 0
corners = ["tt"]
unit = "ns"
about = "worst setup slack"
}

set VALUES {
    {gain tt 16.4 dB} {gain ss_cold 16.9 dB} {gain ff_hot 12.0 dB}
    {spur "tt sample 1" -64.1 dBc} {spur "tt sample 2" -55.0 dBc} {spur "tt sample 3" -70.2 dBc}
    {depth_stretch tt 68.8 dB} {depth_stretch ss_cold 58.6 dB} {depth_stretch ff_hot 69.7 dB}
    {power tt 2.5 mW}
}

set TABLE_STATUS {
    "gain at 1 MHz" met "interleave spur, worst sample" met "first null depth, stretch" "missed (stretch)"
    "supply power" missed "worst setup slack" "not measured"
}

set README {# aitsinc

## Block diagram

```
 inp --- gm --- banks --- outp
```
}

set PROJECT {
include = "limits.toml"

[[spec]]
name = "gain_range"
figure = "chain.gain_db"
min = 14.0
max = 19.3
unit = "dB"
about = "gain at 1 MHz, the stated range"
}

set NULLS {
    decimation_null_any_phase_db {59.2 95.4 59.8} decimation_null_db {59.4 97.0 61.5}
    null_depth_any_phase_db {70.2 74.5 67.4} null_depth_db {70.6 76.0 68.9}
}

proc failure {script} {
    list [catch {uplevel 1 $script} message options] [dict get $options -errorcode] $message
}

proc write_values {path rows} {
    set lines [list row,where,value,unit,netlist]
    foreach row $rows {
        lassign $row name where value unit
        lappend lines "$name,$where,$value,$unit,schematic"
    }
    helpers::write_text $path "[join $lines \n]\n"
}

# Summaries of the rows of LIMITS, keyed by row name
proc summaries {folder rows} {
    helpers::write_text [file join $folder limits.toml] $::LIMITS
    lassign [datasheet::read_limits [file join $folder limits.toml]] corners limits
    set values [datasheet::read_values [write_values [file join $folder values.csv] $rows]]
    set found [dict create]
    foreach limit $limits {
        set name [dict get $limit name]
        set kept [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        dict set found $name [datasheet::summarise $limit $kept $corners]
    }
    return $found
}

proc write_run {folder rows {statuses ""} {name aitsinc}} {
    if {$statuses eq ""} {
        set statuses $::TABLE_STATUS
    }
    file mkdir [file join $folder spec]
    write_values [file join $folder spec values.csv] $rows
    set table [list "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" "|---|---|---|---|---|---|---|---|"]
    dict for {about status} $statuses {
        lappend table "| $about | | | | | | | $status |"
    }
    helpers::write_text [file join $folder spec table.md] "[join $table \n]\n"
    helpers::write_text [file join $folder report.json] "{\"name\": \"$name\", \"verdict\": \"OPEN\", \"inputs\": {}}"
    foreach corner {tt ss_cold ff_hot} {
        set chain [file join $folder spec chain $corner]
        file mkdir $chain
        helpers::write_text [file join $chain cells.spice] "* The cells of bench chain\n* core, extracted by the project\n* core\n"
        helpers::write_text [file join $chain command.log] "chain: done\ngain_db = 16.4\nnull_depth_any_phase_db = 68.3\n"
    }
}

# make decimation-null's summary at tt and ss_cold, ss_cold 10 dB below tt, less the rows in drop
proc write_nulls {path {drop {}} {extra {}}} {
    set lines [list netlist,corner,figure,value]
    foreach {corner offset} {tt 0.0 ss_cold -10.0} {
        dict for {figure values} $::NULLS {
            foreach netlist {extracted schematic} value $values {
                if {$netlist eq ""} {
                    continue
                }
                if {[list $netlist $corner $figure] ni $drop} {
                    lappend lines [format "%s,%s,%s,%.1f" $netlist $corner $figure [expr {$value + $offset}]]
                }
            }
        }
    }
    helpers::write_text $path "[join [concat $lines $extra] \n]\n"
}

proc write_model_nulls {path {drop {}}} {
    set lines [list corner,figure,value]
    foreach {corner offset} {tt 0.0 ss_cold -10.0 ff_hot 1.0} {
        dict for {figure values} $::NULLS {
            if {[list $corner $figure] ni $drop} {
                lappend lines [format "%s,%s,%.3f" $corner $figure [expr {[lindex $values 2] + $offset}]]
            }
        }
        lappend lines "$corner,decimation_null_any_phase_no_coupling_db,93.500"
    }
    helpers::write_text $path "[join $lines \n]\n"
}

proc write_records {folder} {
    file mkdir $folder
    write_model_nulls [file join $folder decimation_null.csv]
    helpers::write_text [file join $folder frequency_response.csv] \
        "frequency_hz,gain_db,sinc_db\n100000.0,16.56,16.70\n1000000.0,16.51,16.56\n4000000.0,13.70,14.29\n"
    helpers::write_text [file join $folder nulls.csv] "frequency_hz,depth_db\n10000000.0,53.2\n40000000.0,64.8\n"
    helpers::write_text [file join $folder null_depth_rout.csv] \
        "rout_ohm,depth_db,depth_no_refresh_db,formula_db\n1000000.0,54.4,54.6,54.1\n10000000.0,61.7,65.1,74.1\n"
}

# A folder with every input of the datasheet
proc inputs {} {
    set folder [helpers::folder]
    write_run [file join $folder aitsinc] $::VALUES
    write_run [file join $folder core] {{gain tt 16.0 dB}} {"gain at 1 MHz" met} core
    write_records [file join $folder records]
    write_nulls [file join $folder summary.csv]
    helpers::write_text [file join $folder limits.toml] $::LIMITS
    helpers::write_text [file join $folder project.toml] $::PROJECT
    helpers::write_text [file join $folder core_project.toml] "include = \"limits.toml\"\n"
    helpers::write_text [file join $folder README.md] $::README
    helpers::write_text [file join $folder layout.png] "\x89PNG"
    return $folder
}

proc arguments {folder args} {
    list --signoff [file join $folder aitsinc] --limits [file join $folder limits.toml] \
        --core-signoff [file join $folder core] --core-limits [file join $folder limits.toml] \
        --records [file join $folder records] --readme [file join $folder README.md] \
        --layout-png [file join $folder layout.png] --out [file join $folder doc datasheet.md] --no-plots \
        --project [file join $folder project.toml] --core-project [file join $folder core_project.toml] \
        --run "test run A" --records-run "test records B" --decimation-null [file join $folder summary.csv] \
        --decimation-null-run "test nulls C" {*}$args
}

proc datasheet_text {folder} {
    helpers::read_text [file join $folder doc datasheet.md]
}

# Empty when every text is in the datasheet; else the first that is not
proc holds {text args} {
    foreach part $args {
        if {[string first $part $text] < 0} {
            return "lacks: $part"
        }
    }
    return ""
}

# Rows of the spec

test datasheet-1 "least, typical and greatest over the corners" {
    set gain [dict get [summaries [helpers::folder] $VALUES] gain]
    list [dict get $gain least where] [dict get $gain least value] [dict get $gain typical value] \
        [dict get $gain greatest where] [dict get $gain greatest value] [dict get $gain worst where] \
        [dict get $gain status] [dict get $gain unmeasured]
} {ff_hot 12.0 16.4 ss_cold 16.9 ff_hot met {}}

foreach order {{1 0 2} {2 0 1}} {
    test datasheet-2-[join $order ""] "least and greatest at either end, order $order" {
        set rows [lmap index $order {lindex $VALUES $index}]
        set gain [dict get [summaries [helpers::folder] [concat $rows [lrange $VALUES 3 end]]] gain]
        list [dict get $gain least where] [dict get $gain greatest where] [dict get $gain worst where] \
            [dict get $gain typical value]
    } {ff_hot ss_cold ff_hot 16.4}
}

foreach order {{0 1 2} {2 1 0} {1 2 0}} {
    test datasheet-3-[join $order ""] "the worst mismatch sample in the order $order" {
        set samples [lrange $VALUES 3 5]
        set spur [dict get [summaries [helpers::folder] [lmap index $order {lindex $samples $index}]] spur]
        list [datasheet::sample_of [dict get $spur worst]] [dict get $spur worst value] [dict get $spur status] \
            [lindex [datasheet::row_cells $spur] 1]
    } {2 -55.0 met {worst -55 (sample 2) of 3}}
}

test datasheet-4 "statuses" {
    set found [summaries [helpers::folder] [concat [lrange $VALUES 0 1] [lrange $VALUES 3 end]]]
    list [dict get $found power status] [dict get $found depth_stretch status] \
        [dict get $found depth_stretch worst where] [dict get $found setup status] [dict get $found gain unmeasured]
} {missed {stretch missed} ss_cold {not measured} ff_hot}

test datasheet-5 "a garbled value fails" {
    set path [write_values [file join [helpers::folder] values.csv] $VALUES]
    set lines [split [string trimright [helpers::read_text $path] \n] \n]
    lset lines 3 "gain,ff_hot,1.2x3,dB,schematic"
    helpers::write_text $path "[join $lines \n]\n"
    lassign [failure {datasheet::read_values $path}] code errorcode message
    list $code $errorcode [string equal $message "$path line 4: value '1.2x3' is not a number"]
} {1 MEASURE 1}

test datasheet-6 "empty values fail" {
    set path [write_values [file join [helpers::folder] values.csv] {}]
    string match "*holds no figures" [lindex [failure {datasheet::read_values $path}] 2]
} 1

test datasheet-7 "a margin is read from the nearer bound with its sign" {
    set limit [dict create minimum 14.0 maximum 19.3]
    list [format %.2f [datasheet::margin $limit 16.0]] [format %.2f [datasheet::margin $limit 19.0]] \
        [format %.2f [datasheet::margin $limit 13.0]] [format %.2f [datasheet::margin $limit 20.3]]
} {2.00 0.30 -1.00 -1.00}

test datasheet-8 "paragraphs break at spaces within 100 columns" {
    set text [string repeat "abcd efghi " 30]
    set lines [datasheet::wrap $text 100]
    list [llength $lines] [lmap line $lines {string length $line}] [lindex $lines 0 end] [string range [lindex $lines end] end-7 end]
} {4 {98 98 98 32} efghi {cd efghi}}

test datasheet-9 "a word longer than the width stands on its own line" {
    datasheet::wrap "short [string repeat x 12] tail" 10
} [list short [string repeat x 12] tail]

test datasheet-9b "leading spaces stay on the first line alone" {
    datasheet::wrap "  lead  two  spaces here and more words to wrap" 12
} {{  lead  two} {spaces here} {and more} {words to} wrap}

test datasheet-10 "table cells escape their bars" {
    datasheet::markdown_table {a b} {{x|y z}}
} "| a | b |\n|---|---|\n| x\\|y | z |"

# The written datasheet

test datasheet-11 "the datasheet is written" {
    set folder [inputs]
    set result [helpers::run datasheet.tcl {*}[arguments $folder]]
    set text [datasheet_text $folder]
    list [dict get $result code] [string match "<!-- Generated by tools/datasheet.tcl*" $text] [holds $text \
        "| `gain` | gain at 1 MHz | at least 10 | 12 (ff_hot) | 16.4 | 16.9 (ss_cold) | dB | extracted core | met |" \
        "| `power` | supply power | at most 2 (tt) |  | 2.5 |  | mW | schematic | missed |" \
        "| `depth_stretch` |" "stretch missed" \
        "| `setup` | worst setup slack | at least 0 (tt) |  |  |  | ns | flow | not measured |" \
        "test run A" "test records B" "test nulls C" " inp --- gm --- banks --- outp"]
} {0 1 {}}

test datasheet-12 "a missing run folder fails" {
    set folder [inputs]
    set result [helpers::run datasheet.tcl {*}[arguments $folder --signoff [file join $folder absent]]]
    list [helpers::fails $result "absent does not exist"] [file exists [file join $folder doc datasheet.md]]
} {{} 0}

test datasheet-13 "a garbled record fails" {
    set folder [inputs]
    helpers::write_text [file join $folder records nulls.csv] "frequency_hz,depth_db\n40000000.0,six\n"
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] \
        "nulls.csv line 2: depth_db 'six' is not a number"
} ""

test datasheet-14 "a row of another configuration fails" {
    set folder [inputs]
    write_values [file join $folder core spec values.csv] {{core_boost_margin tt 66.6 deg}}
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] core_boost_margin
} ""

test datasheet-15 "statuses must agree with the sign-off table" {
    set folder [inputs]
    write_run [file join $folder other] $VALUES [dict replace $TABLE_STATUS "supply power" met]
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder --signoff [file join $folder other]]] \
        "row power: missed here, but 'met'"
} ""

# Read the size of a PNG from its header
proc png_size {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    binary scan [string range $data 16 23] IuIu width height
    list $width $height [expr {[string length $data] < 100000}]
}

test datasheet-16 "gnuplot draws small plots, and a run without chain rows draws no SINAD" {
    set folder [inputs]
    file mkdir [file join $folder doc]
    helpers::write_text [file join $folder doc datasheet_sinad.png] "left by an earlier run"
    set more [lsearch -all -inline -not -exact [arguments $folder] --no-plots]
    set result [helpers::run datasheet.tcl {*}$more --plots [file join $folder doc]]
    set text [datasheet_text $folder]
    set found [list [dict get $result code] \
        [string match "*no chain figures for datasheet_sinad.png*" [dict get $result stderr]] \
        [file exists [file join $folder doc datasheet_sinad.png]]]
    foreach name {response null_depth rout} {
        lappend found {*}[png_size [file join $folder doc datasheet_$name.png]] \
            [string match "*(datasheet_$name.png)*" $text]
    }
    set found
} {0 1 0 800 500 1 1 800 500 1 1 800 500 1 1}

test datasheet-17 "a failed plot fails the datasheet" {
    set folder [inputs]
    file mkdir [file join $folder bin]
    helpers::write_text [file join $folder bin gnuplot] "#!/bin/sh\necho 'gnuplot: cannot open the terminal' >&2\nexit 1\n"
    file attributes [file join $folder bin gnuplot] -permissions 0755
    set saved $env(PATH)
    set env(PATH) "[file join $folder bin]:$saved"
    set more [lsearch -all -inline -not -exact [arguments $folder] --no-plots]
    set result [helpers::run datasheet.tcl {*}$more --plots [file join $folder doc]]
    set env(PATH) $saved
    list [helpers::fails $result "gnuplot failed on the response plot" "cannot open the terminal"] \
        [file exists [file join $folder doc datasheet.md]] [file exists [file join $folder doc datasheet_response.png]]
} {{} 0 0}

# Decimation nulls

test datasheet-18 "decimation nulls beside the model's" {
    set folder [inputs]
    set result [helpers::run datasheet.tcl {*}[arguments $folder]]
    set text [datasheet_text $folder]
    set section [lindex [split [string map {"## Decimation nulls" \x00 "## Layout" \x00} $text] \x00] 1]
    list [dict get $result code] [holds $text \
        "| 10 MHz, worst phase | tt | 59.2 | 95.4 | 59.8 |" \
        "| 10 MHz, worst phase | ss_cold | 49.2 | 85.4 | 49.8 |" \
        "| 10 MHz, worse of two phases | tt | 59.4 | 97 | 61.5 |" \
        "| 40 MHz, worst phase | ss_cold | 60.2 | 64.5 | 57.4 |" \
        "| 40 MHz, worse of two phases | tt | 70.6 | 76 | 68.9 |"] \
        [string match "*ff_hot |*" $section] [holds [regsub -all {\s+} $text " "] "(run: test nulls C, file"]
} {0 {} 0 {}}

foreach drop {{extracted tt decimation_null_any_phase_db} {schematic ss_cold null_depth_db}} {
    test datasheet-19-[lindex $drop 0] "a missing transistor null fails: $drop" {
        set folder [inputs]
        write_nulls [file join $folder summary.csv] [list $drop]
        set result [helpers::run datasheet.tcl {*}[arguments $folder]]
        list [helpers::fails $result "summary.csv lacks $drop"] [file exists [file join $folder doc datasheet.md]]
    } {{} 0}
}

test datasheet-20 "a missing model null fails" {
    set folder [inputs]
    write_model_nulls [file join $folder records decimation_null.csv] {{ss_cold decimation_null_any_phase_db}}
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] \
        "decimation_null.csv lacks ss_cold decimation_null_any_phase_db"
} ""

foreach path {summary.csv records/decimation_null.csv} {
    test datasheet-21-[file tail $path] "a missing null file fails: $path" {
        set folder [inputs]
        file delete [file join $folder $path]
        helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] "[file tail $path]: No such file"
    } ""
}

set number 0
foreach {extra words} {
    extracted,ff_hot,decimation_null_db,5x9 "line 18: extracted,ff_hot,decimation_null_db is not a number: '5x9'"
    extracted,tt,decimation_null_db,59.4 "line 18: extracted,tt,decimation_null_db is given twice"
    layout,tt,decimation_null_db,59.4 "netlists other than extracted and schematic: layout"
    extracted,tt,59.4 "line 18 has 3 columns"
} {
    test datasheet-22-[incr number] "a garbled null summary fails: $extra" {
        set folder [inputs]
        write_nulls [file join $folder summary.csv] {} [list $extra]
        helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] $words
    } ""
}

test datasheet-23 "the null summary needs its header" {
    set folder [inputs]
    set path [file join $folder summary.csv]
    helpers::write_text $path [string map {netlist,corner,figure,value netlist,corner,value,figure} \
        [helpers::read_text $path]]
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] \
        "does not begin with the columns netlist,corner,figure,value"
} ""

test datasheet-24 "the decimation null run must be named" {
    set folder [inputs]
    set more [arguments $folder]
    lset more [expr {[lsearch -exact $more --decimation-null-run] + 1}] " "
    helpers::fails [helpers::run datasheet.tcl {*}$more] "--decimation-null-run must name the run"
} ""

# Rows of the configuration

test datasheet-25 "rows that the configuration adds" {
    set folder [inputs]
    write_run [file join $folder own] [concat $VALUES {{gain_range tt 16.4 dB} {gain_range ff_hot 14.6 dB}}]
    set result [helpers::run datasheet.tcl {*}[arguments $folder --signoff [file join $folder own]]]
    list [dict get $result code] [holds [datasheet_text $folder] \
        "| `gain_range` | gain at 1 MHz, the stated range | at least 14 and at most 19.3 | 14.6 (ff_hot) | 16.4 |"]
} {0 {}}

test datasheet-26 "a row that the configuration gives again fails" {
    set folder [inputs]
    helpers::write_text [file join $folder project.toml] \
        "$PROJECT[string range $LIMITS [string first {[[spec]]} $LIMITS] end]"
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] "gives rows of" \
        "again: depth_stretch, gain, power"
} ""

test datasheet-27 "a limits file that is not TOML fails" {
    set folder [inputs]
    helpers::write_text [file join $folder limits.toml] "[string map {{vdd = 1.8} {vdd = 1.8.0}} $LIMITS]"
    helpers::fails [helpers::run datasheet.tcl {*}[arguments $folder]] "limits.toml is not valid TOML: line 5"
} ""

# Notes beside the figures

# Null depth summaries of LIMITS for the two-phase depths at tt, ss_cold and ff_hot, and chain
# logs with the worst-phase depths
proc phase_notes {two_phase worst_phase} {
    set rows {}
    foreach corner {tt ss_cold ff_hot} value $two_phase {
        lappend rows [list depth_stretch $corner $value dB]
    }
    set chain [dict create]
    foreach corner {tt ss_cold ff_hot} value $worst_phase {
        dict set chain $corner null_depth_any_phase_db $value
    }
    set found [summaries [helpers::folder] [concat $rows {{gain tt 16.4 dB}}]]
    datasheet::phase_notes [list [dict get $found gain] [dict get $found depth_stretch]] $chain
}

test datasheet-28 "a null row met at the bench's phases but not at the worst phase is named" {
    set notes [phase_notes {75.66 60.05 77.53} {74.99 57.32 77.44}]
    list [llength $notes] [regsub -all {\s+} [lindex $notes 0] " "]
} {1 {At ss_cold the `depth_stretch` row (a stretch row, at least 60 dB) is met only at the chain bench's tone phase, its two 40 MHz tones starting at their peaks at 240 ns and 246.25 ns, and missed at other phases, with 57.32 dB at the worst phase.}}

test datasheet-29 "no note where the worst phase meets the row, or where the row is missed" {
    list [phase_notes {75.66 60.05 77.53} {74.99 60.01 77.44}] [phase_notes {75.66 59.9 77.53} {74.99 57.32 77.44}] \
        [llength [phase_notes {61.0 60.05 77.53} {59.0 57.32 77.44}]]
} {{} {} 2}

test datasheet-29b "a null depth without its worst-phase figure fails" {
    set found [summaries [helpers::folder] {{depth_stretch tt 75.66 dB} {depth_stretch ss_cold 60.05 dB}}]
    lassign [failure {datasheet::phase_notes [list [dict get $found depth_stretch]] \
        {tt {null_depth_any_phase_db 74.99} ss_cold {gain_db 16.92}}}] code errorcode message
    list $code $errorcode [regsub -all {\s+} $message " "]
} {1 MEASURE {row depth_stretch has a null depth at ss_cold, but the chain logs there give no null_depth_any_phase_db}}

test datasheet-30 "the input level and the power note are written" {
    set folder [inputs]
    set result [helpers::run datasheet.tcl {*}[arguments $folder]]
    set text [regsub -all {\s+} [datasheet_text $folder] " "]
    list [dict get $result code] [holds $text \
        "| input level of every figure | 20 mV differential peak, where a bench applies a tone |" \
        "| larger input | a 200 mV differential peak input clips the output and fails the SINAD rows: SINAD\
            24.4 dB at tt," \
        "The power figure reads low: the standard cells of the drivers and the routed sequencer are the\
            kit's sky130_fd_sc_hd netlists, which carry no junction areas and no wiring capacitance"]
} {0 {}}

helpers::finish
