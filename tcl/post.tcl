# ============================================================================
# post.tcl  Shared steps of the bench post scripts
# ============================================================================

source [file join [file dirname [info script]] figures.tcl]

namespace eval post {
    variable folder {}
}

# The run folder: the first argument, else the one signoff names.
proc post::folder {} {
    global argv env
    variable folder
    if {$folder ne {}} {
        return $folder
    }
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "post: no run folder given and SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $folder]} {
        error "post: run folder $folder does not exist"
    }
    set folder [file normalize $folder]
    return $folder
}

proc post::record {name} {
    return [spectrum::read_record [file join [post::folder] $name]]
}

# Amplitude ratio of an IF tone to the RF tone that made it
proc post::gain {record if_hz rf_hz {start {}} {length {}}} {
    set output [spectrum::magnitude [spectrum::tone $record vif $if_hz $start $length]]
    set input [spectrum::magnitude [spectrum::tone $record vrf $rf_hz $start $length]]
    if {$input <= 0} {
        error "post: no RF tone at $rf_hz Hz on the pins"
    }
    return [expr {$output / $input}]
}

# Least on-switch Vds of the quad at the LO peak, and at the LO crossing,
# where the lo_p source passes mid-edge at 30 ps plus whole half periods.
proc post::quad_headroom {record {start 50e-9} {length 200e-9} {lo_hz 2.4e9} {edge_s 60e-12}} {
    lassign [spectrum::window $record $start $length] first samples step
    set peak {}
    set cross {}
    foreach name {vds_s1 vds_s2 vds_s3 vds_s4} {
        set values [lrange [spectrum::column $record $name] $first [expr {$first + $samples - 1}]]
        lappend peak [tcl::mathfunc::min {*}$values]
        set half [expr {0.5 / $lo_hz}]
        set sum 0.0
        set count 0
        for {set time [expr {ceil(($start - $edge_s / 2) / $half) * $half + $edge_s / 2}]} \
                {$time < $start + $length} {set time [expr {$time + $half}]} {
            set index [expr {round(($time - $start) / $step)}]
            set sum [expr {$sum + [lindex $values $index]}]
            incr count
        }
        if {$count == 0} {
            error "post: no LO crossing inside the window"
        }
        lappend cross [expr {$sum / $count}]
    }
    return [dict create peak [tcl::mathfunc::min {*}$peak] cross [tcl::mathfunc::min {*}$cross]]
}

proc post::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Errors end the script with a non-zero exit and no figure.
proc post::run {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
