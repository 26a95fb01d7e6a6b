# ============================================================================
# search.tcl  Trim search on the fitted model in Icarus
# ============================================================================

namespace eval search {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable compiled {}
    # largest value of each code, or figure
    variable fields {
        g              63
        r              63
        cp             15
        cn             15
        iip2_5mhz_dbm  figure
        iip2_35mhz_dbm figure
        iip2_dbm       figure
        beyond_gain_db figure
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Compiles the model and the search once a process into the folder. The
# image is written under a temporary name and renamed, because several
# trim samples can start at once and must never run a half-written file.
proc search::compile {{folder {}}} {
    variable root
    variable compiled
    if {$folder eq {}} {
        set folder [file join $root build model]
    }
    set folder [file normalize $folder]
    set image [file join $folder trim_search.vvp]
    if {[dict exists $compiled $folder]} {
        return $image
    }

    file mkdir $folder
    set sources [list [file join $root rtl trim_map.sv] [file join $root model dobber_quad_model.sv] \
        [file join $root model trim_search.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "search: model source $source is missing"
        }
    }
    set partial $image.[pid]
    if {[catch {exec iverilog -g2012 -o $partial {*}$sources 2>@1} message]} {
        file delete -force $partial
        error "search: iverilog failed: $message"
    }
    file rename -force $partial $image
    dict set compiled $folder 1
    return $image
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Runs the search on a coefficient file, with cp = cn = 0 when hold_c is
# set. Returns a dict of g, r, cp, cn and the three IIP2 figures in dBm.
proc search::run {path {hold_c 0} {folder {}}} {
    if {![string is boolean -strict $hold_c]} {
        error "search: hold_c '$hold_c' is not a boolean"
    }
    set image [search::compile $folder]
    set options [list +coefficients=[file normalize $path]]
    if {$hold_c} {
        lappend options +no_c
    }
    if {[catch {exec vvp -n $image {*}$options 2>@1} output]} {
        error "search: vvp failed: $output"
    }
    return [search::parse $output]
}

# Every line of the output must be one of the search fields, each exactly once
proc search::parse {output} {
    variable fields
    set found [dict create]
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {$line eq {}} continue
        if {![regexp {^search\.(\w+) = (\S+)$} $line -> name value] || ![dict exists $fields $name]} {
            error "search: unparsed output line '$line'"
        }
        if {[dict exists $found $name]} {
            error "search: output gives search.$name twice"
        }
        set last [dict get $fields $name]
        if {$last eq "figure"} {
            if {![string is double -strict $value] || [regexp -nocase {[in]} $value]} {
                error "search: search.$name '$value' is not a finite number"
            }
        } elseif {![string is integer -strict $value] || $value < 0 || $value > $last} {
            error "search: search.$name '$value' is not a code from 0 to $last"
        }
        dict set found $name $value
    }

    set result [dict create]
    foreach name [dict keys $fields] {
        if {![dict exists $found $name]} {
            error "search: output has no search.$name line"
        }
        dict set result $name [dict get $found $name]
    }
    return $result
}

package provide dobber::search 1.0
