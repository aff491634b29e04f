# Run every test file and sum their results

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $folder *.test]] {
    puts "tests: [file tail $path]"
    flush stdout

    # Run each file in its own interpreter, so that one crash cannot hide the others
    set channel [open "|[list [info nameofexecutable] $path] 2>@1" r]
    set summary ""
    while {[gets $channel line] >= 0} {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        } elseif {[string trim $line] ne ""} {
            puts "    $line"
        }
    }
    set status [catch {close $channel} message]
    if {$summary eq ""} {
        lappend broken [file tail $path]
        puts "    no summary line: $message"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    if {$skip > 0} {
        lappend broken [file tail $path]
        puts "    $skip skipped"
    }
    if {$status && $fail == 0} {
        lappend broken [file tail $path]
        puts "    exited with an error: $message"
        incr failed
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
    puts "    $pass passed, $fail failed"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
