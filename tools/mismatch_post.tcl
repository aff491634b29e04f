# Mismatch bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

measure::run {
    set arguments [samples::record_arguments $argv]
    set folder [measure::run_folder]
    set amp [dict get $arguments amp]
    set frequency [dict get $arguments freq]

    lassign [samples::read_samples [file join $folder tone_1m.dat] [dict get $arguments start] \
        [dict get $arguments delay]] times tone
    set fit [sinefit::fit_sine $times $tone $frequency]
    measure::progress [format "tone amplitude %.4g mV, output offset %.4g mV" \
        [expr {[sinefit::amplitude $fit] * 1e3}] [expr {[dict get $fit offset] * 1e3}]]

    set spur [samples::interleave_spur_dbc $times $tone $frequency]
    set offset [samples::offset_mv $fit $amp]
    set gain [samples::gain_db $fit $amp]

    measure::emit spur_dbc $spur
    measure::emit offset_mv $offset
    measure::emit gain_db $gain
}
