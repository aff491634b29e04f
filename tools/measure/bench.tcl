# Running the sampler's transients

namespace eval bench {
    namespace export say environment decimal expand deck_text log_faults bank_nodes gate_nets write_deck \
        launch wait start finish stop simulate tone_runs run_bench post
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable AMP 0.02
    variable START 0.54e-6
    variable DELAY 5e-9
    variable NULL_STOP 1.47e-6
    # The fine rerun holds the first five null samples; the post script compares it over those
    variable FINE_STOP 0.97e-6
    variable TONE_STOP 2.47e-6
    variable COARSE {reltol 1e-3 tstep 25p tmax 125p}
    variable FINE {reltol 1e-4 tstep 12.5p tmax 62.5p}
    variable TONE_START {0 240n 90 246.25n}
    variable FIRST_NULL_TONE 40e6
    variable SPICEINIT {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    }

    # ngspice goes on after an error in the control section, and d_cosim only warns when it stops
    variable LOG_FAULTS {^\s*Error\y|mismatched XSPICE/co-simulator}

    # Where the gm's nets sit below the bench, by the subcircuit that holds them
    variable GATE_PREFIXES {gm xdut.xcore.xgm. core xdut.xcore.}

    variable SIGNALS {
        SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGILL 4 SIGTRAP 5 SIGABRT 6 SIGBUS 7 SIGFPE 8 SIGKILL 9
        SIGUSR1 10 SIGSEGV 11 SIGUSR2 12 SIGPIPE 13 SIGALRM 14 SIGTERM 15
    }

    # State of each running process, by its pipe
    variable logs
    variable ended
    variable event 0
}

proc bench::say {text} {
    puts stderr "chain: $text"
    flush stderr
}

proc bench::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set"
    }
    return $::env($name)
}

# Shortest text of a number that reads back the same, in fixed notation from 1e-4 up to 1e16 and
# with an exponent of at least two digits outside it (0.02, 5.4e-07); integers stay as written.
# Decks and command lines have always carried their times in this form.
proc bench::decimal {value} {
    if {[string is entier -strict $value]} {
        return $value
    }
    set text [measure::finite_number $value "a deck value"]
    regexp {^(-?)(\d*)(?:\.(\d*))?(?:e([-+]?\d+))?$} $text -> sign whole fraction exponent
    if {$exponent eq ""} {
        set exponent 0
    }
    set digits [string trimleft $whole$fraction 0]
    set point [expr {[string length $whole] + $exponent - ([string length $whole$fraction] - [string length $digits])}]
    set digits [string trimright $digits 0]
    if {$digits eq ""} {
        return ${sign}0.0
    }
    set scale [expr {$point - 1}]
    set count [string length $digits]
    if {$scale < -4 || $scale >= 16} {
        set mantissa [string index $digits 0]
        if {$count > 1} {
            append mantissa . [string range $digits 1 end]
        }
        return [format "%s%se%s%02d" $sign $mantissa [expr {$scale < 0 ? "-" : "+"}] [expr {abs($scale)}]]
    }
    if {$point <= 0} {
        return "${sign}0.[string repeat 0 [expr {-$point}]]$digits"
    }
    if {$point >= $count} {
        return "$sign$digits[string repeat 0 [expr {$point - $count}]].0"
    }
    return "$sign[string range $digits 0 [expr {$point - 1}]].[string range $digits $point end]"
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Deck lines with every .include of a project file written in place
proc bench::expand {path {base ""}} {
    variable root
    if {$base eq ""} {
        set base $root
    }
    set result {}
    foreach line [measure::lines [measure::read_text [file join $base $path]]] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> included] && [string index $included 0] ne "/"} {
            lappend result {*}[expand $included $base]
        } else {
            lappend result [string map [list {$ROOT} $base] $line]
        }
    }
    return $result
}

# Lines of an ngspice log that void its run
proc bench::log_faults {text} {
    variable LOG_FAULTS
    set faults {}
    foreach line [measure::lines $text] {
        if {[regexp $LOG_FAULTS $line]} {
            lappend faults [string trim $line]
        }
    }
    return $faults
}

proc bench::deck_text {header netlist {path benches/chain.sp}} {
    set deck [expand $path]
    return "[join [list [lindex $deck 0] ".include $header" ".include $netlist" {*}[lrange $deck 1 end]] \n]\n"
}

# Probe names of the top plates of banks 0 and 4, as the core's netlist spells them
proc bench::bank_nodes {netlist} {
    set text [measure::read_text $netlist]
    if {[regexp {\yxbank_top0_p\y} $text]} {
        set prefix xdut.xcore.xbank_top
    } elseif {[regexp -nocase -line {^\s*\.subckt\s+bank_array\y} $text]} {
        set prefix xdut.xcore.xbank.top
    } else {
        measure::fail "$netlist holds neither the bank array nor its extracted top plates"
    }
    set nodes [dict create]
    foreach bank {0 4} {
        foreach side {p m} {
            dict set nodes bank${bank}_$side $prefix${bank}_$side
        }
    }
    return $nodes
}

# Instance lines of every subcircuit, joined across continuations and split into words, by
# subcircuit name
proc bench::devices {text} {
    set found [dict create]
    set current ""
    foreach line [measure::lines [string map [list "\n+" " "] $text]] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
            if {![dict exists $found $current]} {
                dict set found $current {}
            }
        } elseif {[regexp -nocase {^\s*\.ends\y} $line]} {
            set current ""
        } elseif {$current ne "" && [string tolower [string index $line 0]] eq "x"} {
            dict lappend found $current [regexp -all -inline {\S+} $line]
        }
    }
    return $found
}

# Probe names of the gm's two gates, found by what they join in either netlist. The extracted core
# names its inner nets after their position, so each gate is found as the net that a MIM capacitor
# joins to the input pin and a res_high_po resistor joins to vbias_gm.
proc bench::gate_nets {netlist} {
    variable GATE_PREFIXES
    set gates [dict create]
    dict for {name lines} [devices [measure::read_text $netlist]] {
        set resistor_ends {}
        foreach words $lines {
            set ends [lrange $words 1 2]
            if {[lsearch -glob $words *res_high_po*] >= 0 && "vbias_gm" in $ends} {
                lappend resistor_ends {*}$ends
            }
        }
        foreach words $lines {
            if {[lsearch -glob $words *cap_mim*] < 0} {
                continue
            }
            foreach {side pin} {p inp m inm} {
                if {$pin ni [lrange $words 1 2]} {
                    continue
                }
                set other [lindex $words [expr {[lindex $words 1] eq $pin ? 2 : 1}]]
                if {$other ni $resistor_ends} {
                    continue
                }
                if {![dict exists $GATE_PREFIXES $name]} {
                    measure::fail "the gm gates are in subcircuit $name, which the bench cannot reach"
                }
                dict lappend gates $side [dict get $GATE_PREFIXES $name]$other
            }
        }
    }
    if {[lsort [dict keys $gates]] ne {m p} || [llength [dict get $gates p]] != 1 || [llength [dict get $gates m]] != 1} {
        measure::fail "$netlist does not show exactly one gm gate on each side ($gates)"
    }
    set nets [dict create]
    dict for {side found} $gates {
        dict set nets gate_$side [lindex $found 0]
    }
    return $nets
}

# Start ngspice on deck name.sp in folder place, its output going to name.log; returns its pipe
proc bench::launch {place name} {
    variable logs
    set log [open [file join $place $name.log] w]
    set here [pwd]
    cd $place
    try {
        set pipe [open |[list ngspice -b $name.sp 2>@1] r]
    } on error {message} {
        close $log
        measure::fail "cannot start ngspice in $place: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -translation binary
    fconfigure $log -translation binary
    set logs($pipe) $log
    fcopy $pipe $log -command [list [namespace current]::copied $pipe]
    return $pipe
}

proc bench::copied {pipe bytes {error ""}} {
    variable ended
    variable event
    set ended($pipe) $error
    incr event
}

proc bench::running {pipe} {
    variable ended
    return [expr {![info exists ended($pipe)]}]
}

# Wait for a process to end and return its exit status, or the negated number of the signal that
# killed it
proc bench::wait {pipe} {
    variable logs
    variable ended
    while {[running $pipe]} {
        vwait [namespace current]::event
    }
    close $logs($pipe)
    set error $ended($pipe)
    unset logs($pipe) ended($pipe)
    set code 0
    fconfigure $pipe -blocking 1
    try {
        close $pipe
    } trap CHILDSTATUS {- options} {
        set code [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {- options} {
        variable SIGNALS
        set signal [lindex [dict get $options -errorcode] 2]
        set code -[expr {[dict exists $SIGNALS $signal] ? [dict get $SIGNALS $signal] : $signal}]
    }
    if {$error ne "" && $code == 0} {
        measure::fail "reading the output of ngspice failed: $error"
    }
    return $code
}

# Kill a process that still runs and release its channels
proc bench::stop {pipe} {
    variable logs
    variable ended
    if {![info exists logs($pipe)]} {
        return
    }
    if {[running $pipe]} {
        catch {exec kill -KILL {*}[pid $pipe]}
    }
    catch {close $logs($pipe)}
    fconfigure $pipe -blocking 1
    catch {close $pipe}
    unset -nocomplain logs($pipe) ended($pipe)
}

# Write a deck and its .spiceinit into a run folder. ngspice lowercases the co-simulator's path in
# sim_args, so a project under a folder with capitals would start the co-simulator on a file that is
# not there, with no ports; each such path therefore becomes a lowercase link in the run folder.
proc bench::write_deck {place name text} {
    variable SPICEINIT
    write_text [file join $place .spiceinit] "[join $SPICEINIT \n]\n"
    set count 0
    while {[regexp -indices {sim_args=\["(/[^"]*)"\]} $text -> span]} {
        set link cosim[incr count]
        file delete [file join $place $link]
        file link -symbolic [file join $place $link] [string range $text {*}$span]
        set text [string replace $text {*}$span ./$link]
    }
    write_text [file join $place $name.sp] $text
}

# Start one transient in its own folder and return its process
proc bench::start {folder deck run tone_amp tone_freq tone_start stop settings nodes} {
    set tone_amp [decimal $tone_amp]
    say "$run: $tone_amp V at $tone_freq Hz from $tone_start, reltol [dict get $settings reltol]"
    set values [dict merge $settings $nodes [dict create record $run.dat residue residue.dat tone_amp $tone_amp \
        tone_freq $tone_freq tone_start $tone_start tstop [decimal $stop]]]

    # Write this run's deck; ngspice's option command takes no variables
    set text ""
    set from 0
    foreach {whole name} [regexp -all -indices -inline {\$(\w+)} $deck] {
        lassign $whole first last
        set key [string range $deck {*}$name]
        append text [string range $deck $from [expr {$first - 1}]]
        if {[dict exists $values $key]} {
            append text [dict get $values $key]
        } else {
            append text "\$$key"
        }
        set from [expr {$last + 1}]
    }
    append text [string range $deck $from end]
    set unknown [lsort -unique [lmap {whole name} [regexp -all -inline {\$(\w+)} $text] {set name}]]
    if {[llength $unknown]} {
        measure::fail "no value for [join $unknown {, }] in benches/chain.sp"
    }
    set place [file join $folder $run]
    file mkdir $place
    write_deck $place $run $text
    return [launch $place $run]
}

# Wait for a transient, check it, and move its records into the bench folder
proc bench::finish {folder run process} {
    set code [wait $process]
    set place [file join $folder $run]
    set output [file join $place $run.dat]
    if {$code != 0 || ![file isfile $output] || [file size $output] == 0} {
        measure::fail "the $run run failed (exit $code); see $run/$run.log"
    }
    set faults [log_faults [measure::read_text [file join $place $run.log]]]
    if {[llength $faults]} {
        measure::fail "the $run run reported '[lindex $faults 0]'; see $run/$run.log"
    }
    file rename -force $output [file join $folder $run.dat]
    say "$run: done"
}

# Run transients side by side, one ngspice process and folder each, at most jobs at once. Each run
# is a list of tone amplitude, tone frequency, tone start, stop time and settings.
proc bench::simulate {folder deck runs nodes {jobs ""}} {
    # Start the longest records first, so that the last free slot does not wait on one of them
    set waiting {}
    dict for {run arguments} $runs {
        lappend waiting [list $run {*}$arguments]
    }
    set waiting [lsort -real -decreasing -index 4 $waiting]
    set limit [expr {$jobs eq "" || $jobs == 0 ? [llength $waiting] : $jobs}]
    set running [dict create]
    try {
        while {[llength $waiting] || [dict size $running]} {
            while {[llength $waiting] && [dict size $running] < $limit} {
                set waiting [lassign $waiting entry]
                dict set running [lindex $entry 0] [start $folder $deck {*}$entry $nodes]
            }
            set ended {}
            dict for {run process} $running {
                if {![running $process]} {
                    lappend ended $run
                }
            }
            if {![llength $ended]} {
                vwait [namespace current]::event
                continue
            }
            foreach run $ended {
                set process [dict get $running $run]
                dict unset running $run
                finish $folder $run $process
            }
        }
    } finally {
        dict for {run process} $running {
            stop $process
        }
    }
}

# The tone-free run, both phases of each null and the 1 MHz tone, keyed by run name; nulls maps
# each null's tone frequency to the start time of each phase
proc bench::tone_runs {nulls} {
    variable AMP
    variable NULL_STOP
    variable TONE_STOP
    variable COARSE
    set runs [dict create quiet [list 0 1e6 240n $NULL_STOP $COARSE]]
    dict for {frequency starts} $nulls {
        dict for {phase start_time} $starts {
            dict set runs [nulls::null_name $frequency $phase] [list $AMP $frequency $start_time $NULL_STOP $COARSE]
        }
    }
    dict set runs tone_1m [list $AMP 1e6 240n $TONE_STOP $COARSE]
    return $runs
}

# Run a script of tools/ with tclsh, its output going to this one's; returns its exit status
proc bench::post {script args} {
    variable root
    flush stdout
    flush stderr
    try {
        exec [info nameofexecutable] [file join $root tools $script] {*}$args >@ stdout 2>@ stderr
    } trap CHILDSTATUS {- options} {
        return [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {} {
        return 1
    }
    return 0
}

# Run runs at this corner, then the follow command on their records, then the post script (the
# first word of post, the rest its own arguments); returns the post script's exit status
proc bench::run_bench {runs post {jobs ""} {follow ""}} {
    variable AMP
    variable START
    variable DELAY
    set folder [environment SIGNOFF_DIR]
    set netlist [environment SIGNOFF_NETLIST]
    set deck [deck_text [environment SIGNOFF_HEADER] $netlist]
    set nodes [bank_nodes $netlist]

    simulate $folder $deck $runs $nodes $jobs
    if {$follow ne ""} {
        {*}$follow $folder $deck $nodes
    }

    # Measure
    return [post [lindex $post 0] --amp [decimal $AMP] --freq 1e6 --start [decimal $START] \
        --delay [decimal $DELAY] {*}[lrange $post 1 end]]
}
