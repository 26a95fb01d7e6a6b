# ============================================================================
# run_times.tcl  Time of each bench and transient in a sign-off run
# ============================================================================

package require json

set folder [lindex $argv 0]
if {$folder eq {} || ![file isdirectory [file join $folder spec]]} {
    puts stderr "run_times: no sign-off spec folder under '$folder'"
    exit 1
}

proc lines_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split $text "\n"]
}

# ngspice prints the time of each transient after 'rusage trantime'
set worst 0.0
set count 0
foreach log [lsort [glob -nocomplain -directory [file join $folder spec] */*/run.log */*/trim.log */*/command.log]] {
    set times {}
    foreach line [lines_of $log] {
        if {[regexp {Transient analysis time\s*=\s*([0-9.eE+-]+)} $line -> seconds]} {
            lappend times $seconds
        }
    }
    if {[llength $times] == 0} { continue }
    set longest [tcl::mathfunc::max {*}$times]
    set worst [expr {max($worst, $longest)}]
    incr count [llength $times]
    puts [format "%-60s %2d transients, longest %6.1f s" [file join {*}[lrange [file split $log] end-2 end-1]] [llength $times] $longest]
}
if {$count == 0} {
    puts stderr "run_times: no transient time found in the logs"
    exit 1
}
puts [format "longest of %d transients: %.1f s on one core (limit 120 s)" $count $worst]
exit [expr {$worst > 120.0}]
