# ============================================================================
# port_flow.tcl  Trim port through the stock ORFS flow
# ============================================================================

package require json

namespace eval port_flow {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable variant port
    variable design  trim_port
    variable threads 2
}

# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

# Work folder: the run's own folder under signoff, else build/port_flow
proc port_flow::folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        return [file normalize [file join $::env(SIGNOFF_DIR) port_flow]]
    }
    return [file join $root build port_flow]
}

# Seconds of CPU of the waited children of this process, from /proc
proc port_flow::child_cpu_s {} {
    set channel [open /proc/self/stat r]
    set fields [read $channel]
    close $channel
    set fields [string range $fields [expr {[string last ")" $fields] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

# Runs the flow to a routed, reported design from an empty folder, with the
# make run's own folder as the working folder so that nothing lands in the
# flow's tree or in the sources.
proc port_flow::run {work} {
    variable root
    variable variant
    variable threads
    if {![info exists ::env(FLOW_HOME)] || ![file readable [file join $::env(FLOW_HOME) Makefile]]} {
        error "port_flow: FLOW_HOME does not lead to the ORFS Makefile"
    }
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work FLOW_VARIANT=$variant NUM_CORES=$threads finish]
    set start [clock milliseconds]
    set cpu [port_flow::child_cpu_s]
    set here [pwd]
    cd $work
    set status [catch {exec {*}$command >& $log} message]
    cd $here
    set times [dict create wall_s [expr {([clock milliseconds] - $start) / 1000.0}] \
        cpu_s [expr {[port_flow::child_cpu_s] - $cpu}]]
    if {$status} {
        error "port_flow: the flow failed ($message); see $log"
    }
    return $times
}

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

proc port_flow::read_text {path what} {
    if {![file readable $path]} {
        error "port_flow: $what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc port_flow::read_json {path} {
    set text [port_flow::read_text $path "metrics file"]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "port_flow: metrics file $path is not a JSON object"
    }
    return $metrics
}

# The final report's slacks are the worst over the corners that its session
# read, so both corners must appear in its log.
proc port_flow::check_corners {path} {
    set text [port_flow::read_text $path "final report log"]
    foreach corner {slow fast} {
        if {![regexp -line "^read_liberty -corner $corner \\S+\\.lib$" $text]} {
            error "port_flow: $path shows no Liberty read for the $corner corner"
        }
    }
}

proc port_flow::metric {metrics path name} {
    if {![dict exists $metrics $name]} {
        error "port_flow: $path has no $name"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value] || [regexp -nocase {[in]} $value]} {
        error "port_flow: $name in $path is '$value', not a finite number"
    }
    return $value
}

# Worst setup and hold slack over both corners from the final report's
# metrics. The route violations are the detailed router's DRC errors and
# the nets that it left with an antenna violation.
proc port_flow::figures {work} {
    variable variant
    variable design
    set logs [file join $work logs sky130hd $design $variant]

    port_flow::check_corners [file join $logs 6_report.log]
    set path [file join $logs 6_report.json]
    set metrics [port_flow::read_json $path]
    set figures [dict create]
    dict set figures setup_slack_ns [port_flow::metric $metrics $path finish__timing__setup__ws]
    dict set figures hold_slack_ns  [port_flow::metric $metrics $path finish__timing__hold__ws]

    set path [file join $logs 5_2_route.json]
    set metrics [port_flow::read_json $path]
    set violations 0
    foreach name {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set count [port_flow::metric $metrics $path $name]
        if {![string is integer -strict $count] || $count < 0} {
            error "port_flow: $name in $path is '$count', not a count"
        }
        incr violations $count
    }
    dict set figures route_violations $violations
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set work [port_flow::folder]
        set times [port_flow::run $work]
        set figures [port_flow::figures $work]
    } message]} {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts [format "wall_s = %.1f" [dict get $times wall_s]]
    puts [format "cpu_s = %.1f" [dict get $times cpu_s]]
}
