# ============================================================================
# trim_map.tcl  Offset-binary trim code to DAC side and magnitude
# ============================================================================

# The same map as the trim port's, for the benches, the fit and the word
# check. tests/map.test holds the two equal over every code.

namespace eval trim_map {}

proc trim_map::check {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} {
        error "trim_map: '$code' is not a 6-bit code"
    }
}

# 1 where the p output takes the tree
proc trim_map::side {code} {
    trim_map::check $code
    return [expr {$code >= 32}]
}

proc trim_map::magnitude {code} {
    trim_map::check $code
    return [expr {$code >= 32 ? $code - 32 : 31 - $code}]
}

# DAC pins: side on bit 5, magnitude below it
proc trim_map::pins {code} {
    return [expr {32 * [trim_map::side $code] + [trim_map::magnitude $code]}]
}

# Output difference p - n in DAC steps, -31 to +31
proc trim_map::signed_step {code} {
    set magnitude [trim_map::magnitude $code]
    return [expr {[trim_map::side $code] ? $magnitude : -$magnitude}]
}

# Code of a signed step, the mid code 32 for zero
proc trim_map::code {step} {
    if {![string is integer -strict $step] || $step < -31 || $step > 31} {
        error "trim_map: '$step' is not a step from -31 to 31"
    }
    return [expr {$step < 0 ? 31 + $step : 32 + $step}]
}
