# Index of the measurement package
package ifneeded measure 1.0 [list apply {{folder} {
    source [file join $folder measure.tcl]
    source [file join $folder waveform.tcl]
    foreach file [lsort [glob -directory $folder *.tcl]] {
        if {[file tail $file] ni {measure.tcl waveform.tcl pkgIndex.tcl}} {
            source $file
        }
    }
    package provide measure 1.0
}} $dir]
