# ============================================================================
# run_times.tcl  CPU time of each transient in a sign-off run
# ============================================================================

set folder [lindex $argv 0]
if {$folder eq {} || ![file isdirectory [file join $folder spec]]} {
    puts stderr "run_times: no sign-off spec folder under '$folder'"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# SPICE number with its scale suffix, in seconds
proc seconds {word} {
    array set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([0-9.eE+-]+)([fpnum]?)s?$} $word -> number suffix]} {
        error "run_times: '$word' is not a time"
    }
    set factor [expr {$suffix eq {} ? 1.0 : $scale([string tolower $suffix])}]
    return [expr {$number * $factor}]
}

# ngspice prints the CPU time of each transient after 'rusage trantime'.
# Times are scaled to 250 ns of simulated time and printed as a benchmark.
# They gate nothing, because a loaded or slower machine stretches them with
# the design unchanged.
set worst 0.0
set total 0.0
set count 0
foreach log [lsort [glob -nocomplain -directory [file join $folder spec] */*/run.log */*/trim.log */*/trimmed.log */*/second.log */*/final.log]] {
    set times [regexp -all -inline {Transient analysis time\s*=\s*[0-9.eE+-]+} [read_text $log]]
    if {[llength $times] == 0} { continue }
    set deck [file join [file dirname $log] [string map {.log .sp} [file tail $log]]]
    set stops [regexp -all -inline -line {^\s*tran\s+\S+\s+(\S+)} [read_text $deck]]
    if {[llength $stops] == 0} {
        error "run_times: $deck has no tran line"
    }
    set length [seconds [lindex $stops 1]]
    set scaled {}
    foreach entry $times {
        regexp {=\s*(\S+)} $entry -> cpu
        lappend scaled [expr {$cpu * 250e-9 / $length}]
        set total [expr {$total + $cpu}]
    }
    set longest [tcl::mathfunc::max {*}$scaled]
    set worst [expr {max($worst, $longest)}]
    incr count [llength $scaled]
    puts [format "%-44s %2d x %4.0f ns, longest %6.1f s per 250 ns" \
        [file join {*}[lrange [file split $log] end-2 end-1]] [llength $scaled] [expr {$length * 1e9}] $longest]
}
if {$count == 0} {
    puts stderr "run_times: no transient time found in the logs"
    exit 1
}
puts [format "longest of %d transients: %.1f s of CPU per 250 ns on one core" $count $worst]
puts [format "all transients: %.1f CPU-minutes" [expr {$total / 60.0}]]
