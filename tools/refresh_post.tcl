# Refresh bench figure
lappend auto_path [file join [file dirname [file normalize [info script]]] measure]
package require measure

measure::run {
    set record refresh.dat
    lassign [settling::windowed_record $record 7] lead time columns
    lassign $columns phase complement_1 complement_2 charge_1 charge_2 diff_current

    # Read every window whose hand-over lies inside the record
    set edges [settling::integrate_edges $time $phase]
    measure::progress [format "%s: %d integrate edges from %.2f ns to %.2f ns" $record [llength $edges] \
        [expr {[lindex $edges 0] * 1e9}] [expr {[lindex $edges end] * 1e9}]]
    set refresh [settling::refresh_charge_pct $time $edges $phase [list $complement_1 $complement_2] \
        [list $charge_1 $charge_2] $diff_current $lead [expr {[lindex $time end] - $settling::leave_search}]]
    measure::emit refresh_charge_pct $refresh
}
