# ============================================================================
# all.tcl  Runs every tcltest suite and lists known misses
# ============================================================================

set here [file normalize [file dirname [info script]]]

# Known misses stay in and are printed, but do not fail the run.
set misses [dict create]
set listed [file join $here misses.txt]
if {[file exists $listed]} {
    set channel [open $listed r]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^([\w.-]+)\s+(.+)$} [string trim $line] -> name reason] && ![string match #* $name]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set skipped 0
set unexpected {}
set missed {}
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, so the suite did not run to its end"
        lappend unexpected [file tail $file]
        incr failed
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test"
        lappend unexpected [file tail $file]
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            lappend unexpected $name
        }
    }
}

foreach name [dict keys $misses] {
    if {$name ni $missed} {
        puts "listed miss $name passed or is gone: take it off tests/misses.txt"
        lappend unexpected $name
    }
}
foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
if {[llength $unexpected]} {
    puts "failing outside the list: [join $unexpected {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
