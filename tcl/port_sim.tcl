# ============================================================================
# port_sim.tcl  Icarus runs of the trim port benches
# ============================================================================

namespace eval port_sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

# Work folder of one bench: the run's own folder under signoff, else build/
proc port_sim::folder {bench} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne {}} {
        set folder [file join $::env(SIGNOFF_DIR) $bench]
    } else {
        set folder [file join $root build port $bench]
    }
    file mkdir $folder
    return [file normalize $folder]
}

# Sources are paths from the project root. Returns the image.
proc port_sim::compile {bench top sources} {
    variable root
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "$bench: source $source is missing"
        }
        lappend paths $path
    }
    set image [file join [port_sim::folder $bench] $top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$paths 2>@1} message]} {
        error "$bench: iverilog failed: $message"
    }
    return $image
}

proc port_sim::run {bench image options} {
    if {[catch {exec vvp -n $image {*}$options 2>@1} output]} {
        error "$bench: vvp failed: $output"
    }
    return $output
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

# A bench prints a "fail:" line for each failed check, "figure NAME VALUE"
# lines, and one closing "checks N failures M" line. Anything else, a count
# that disagrees with the fail lines, or a bench that checked nothing is an
# error. Returns a dict of checks, failures, figures and messages.
proc port_sim::parse {bench output} {
    set checks {}
    set messages {}
    set figures [dict create]
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {$checks ne {}} {
            error "$bench: output goes on after its closing line: '$line'"
        }
        if {[regexp {^checks (\d+) failures (\d+)$} $line -> checks failures]} {
            scan $checks %d checks
            scan $failures %d failures
            continue
        }
        if {[regexp {^fail: (.+)$} $line -> message]} {
            lappend messages $message
            continue
        }
        if {![regexp {^figure (\w+) (\S+)$} $line -> name value]} {
            error "$bench: unparsed output line '$line'"
        }
        if {![string is double -strict $value] || [regexp -nocase {[in]} $value]} {
            error "$bench: figure $name '$value' is not a finite number"
        }
        if {[dict exists $figures $name]} {
            error "$bench: figure $name is given twice"
        }
        dict set figures $name $value
    }
    if {$checks eq {}} {
        error "$bench: output has no closing line, so the bench did not run to its end"
    }
    if {$checks == 0} {
        error "$bench: the bench made no check"
    }
    if {$failures != [llength $messages]} {
        error "$bench: $failures failures counted against [llength $messages] fail lines"
    }
    if {$failures > $checks} {
        error "$bench: $failures failures out of $checks checks"
    }
    return [dict create checks $checks failures $failures figures $figures messages $messages]
}

# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

# Compiles, runs and prints the first fail lines, the failures under the
# given figure name, then the bench's own figures. Any error is printed and
# exits with 1.
proc port_sim::main {bench top sources options failure_name} {
    if {[catch {
        set image [port_sim::compile $bench $top $sources]
        set result [port_sim::parse $bench [port_sim::run $bench $image $options]]
    } message]} {
        puts stderr $message
        exit 1
    }
    set messages [dict get $result messages]
    foreach text [lrange $messages 0 19] {
        puts "$bench fail: $text"
    }
    if {[llength $messages] > 20} {
        puts "$bench: [expr {[llength $messages] - 20}] more fail lines not shown"
    }
    puts "$failure_name = [dict get $result failures]"
    puts "checks = [dict get $result checks]"
    dict for {name value} [dict get $result figures] {
        puts "$name = $value"
    }
}

package provide dobber::port_sim 1.0
