# ============================================================================
# search.test  Trim search on the IMD2 model
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] .. tcl search.tcl]

set cases [file join [file dirname [info script]] cases]
set folder [file join [file dirname [info script]] .. build model tests]

proc iip2 {gain imd2} {
    return [expr {-25.0 + 20.0 * log10($gain * 0.035 / $imd2)}]
}

proc code {result} {
    return [lmap name {g r cp cn} {dict get $result $name}]
}

# ----------------------------------------------------------------------------
# Known optimum
# ----------------------------------------------------------------------------

# search_optimum.txt has v_0 set from the other terms so that the IMD2 left
# at the g step +9, the r step -15, cp 3 and cn 0 is 1.5e-8 - 1.0e-8j V at
# 5 MHz and -1.2e-8 + 0.8e-8j V at 35 MHz. Every other code is at least
# 2.6% worse in the worse IMD2-to-gain ratio. The steps are codes 41 and 16.
test search-optimum {the off-centre optimum is found exactly, with its IIP2} -body {
    set result [search::run [file join $cases search_optimum.txt] 0 $folder]
    set iip2_5mhz [iip2 3.2 [expr {hypot(1.5e-8, 1.0e-8)}]]
    set iip2_35mhz [iip2 2.9 [expr {hypot(1.2e-8, 0.8e-8)}]]
    list [code $result] \
         [synthetic::near [dict get $result iip2_5mhz_dbm] $iip2_5mhz 1e-3] \
         [synthetic::near [dict get $result iip2_35mhz_dbm] $iip2_35mhz 1e-3] \
         [synthetic::near [dict get $result iip2_dbm] [expr {min($iip2_5mhz, $iip2_35mhz)}] 1e-3]
} -result {{41 16 3 0} 1 1 1}

test search-no-c {holding c at zero finds cp = cn = 0 and a far lower IIP2} -body {
    set result [search::run [file join $cases search_optimum.txt] 1 $folder]
    list [dict get $result cp] [dict get $result cn] [expr {[dict get $result iip2_dbm] < 100.0}]
} -result {0 0 1}

# ----------------------------------------------------------------------------
# Worse of the two IFs
# ----------------------------------------------------------------------------

# With i_cm = 0 only g matters: the IMD2 is 1 uV per step from the g step
# -12 at 5 MHz and from +12 at 35 MHz. A tenth of the gain at one IF makes
# its IMD2 weigh ten times as much, so the best worse figure is at the step
# -10 or +10, codes 21 and 42 (taking the better figure would give -12 or
# +12). r, cp and cn all tie, so the first in the search order, the r step
# -31 or code 0, is kept. c is held to keep the run short; it does not
# enter the load term when i_cm is zero.
test search-worst-5mhz {a low 5 MHz gain pulls the code to g 21} -body {
    set result [search::run [file join $cases search_worst_5mhz.txt] 1 $folder]
    list [code $result] \
         [synthetic::near [dict get $result iip2_5mhz_dbm] [iip2 0.3 2e-6] 1e-3] \
         [synthetic::near [dict get $result iip2_35mhz_dbm] [iip2 3.0 22e-6] 1e-3] \
         [synthetic::near [dict get $result iip2_dbm] [iip2 3.0 22e-6] 1e-3]
} -result {{21 0 0 0} 1 1 1}

test search-worst-35mhz {a low 35 MHz gain pulls the code to g 42} -body {
    set result [search::run [file join $cases search_worst_35mhz.txt] 1 $folder]
    list [code $result] \
         [synthetic::near [dict get $result iip2_5mhz_dbm] [iip2 3.0 22e-6] 1e-3] \
         [synthetic::near [dict get $result iip2_35mhz_dbm] [iip2 0.3 2e-6] 1e-3] \
         [synthetic::near [dict get $result iip2_dbm] [iip2 3.0 22e-6] 1e-3]
} -result {{42 0 0 0} 1 1 1}

# The worst-5 MHz case with v_0 moved to 1j uV at both IFs, so that the
# best g is the step 0, which both 31 and 32 give. The search names the mid
# code. The imaginary part keeps the IIP2 finite.
proc case_with {path changes} {
    set channel [open [file join $::cases search_worst_5mhz.txt] r]
    set text [read $channel]
    close $channel
    foreach {name value} $changes {
        if {![regsub -line "^$name\\s+\\S+$" $text "$name $value" text]} {
            error "search.test: no $name in the case"
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test search-zero-step {an optimum at the g step 0 is given as code 32} -body {
    set path [case_with [file join $folder zero_step.txt] {f5_v_0_re 0.0 f35_v_0_re 0.0 f5_v_0_im 1e-6 f35_v_0_im 1e-6}]
    dict get [search::run $path 1 $folder] g
} -result 32

# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

test search-missing-file {a coefficient file that is not there fails} -body {
    search::run [file join $cases search_absent.txt] 1 $folder
} -returnCodes error -match glob -result {*vvp failed*missing or unreadable*}

test search-missing-coefficient {a file without f35_i_cm_im fails} -body {
    search::run [file join $cases search_no_i_cm.txt] 1 $folder
} -returnCodes error -match glob -result {*has no coefficient f35_i_cm_im*}

test search-garbled-coefficient {a value with a trailing letter fails} -body {
    search::run [file join $cases search_garbled.txt] 1 $folder
} -returnCodes error -match glob -result {*line 41 is not a name and a number*}

# ----------------------------------------------------------------------------
# Output parsing
# ----------------------------------------------------------------------------

set output "search.g = 41\nsearch.r = 17\nsearch.cp = 3\nsearch.cn = 0\nsearch.iip2_5mhz_dbm = 60.5\nsearch.iip2_35mhz_dbm = 58.25\nsearch.iip2_dbm = 58.25\nsearch.beyond_gain_db = 0.5\n"

test parse-lines {the eight lines give the dict in order} -body {
    search::parse $output
} -result {g 41 r 17 cp 3 cn 0 iip2_5mhz_dbm 60.5 iip2_35mhz_dbm 58.25 iip2_dbm 58.25 beyond_gain_db 0.5}

test parse-missing {a missing line fails} -body {
    search::parse [string map {"search.cn = 0\n" ""} $output]
} -returnCodes error -match glob -result {*no search.cn line*}

test parse-extra {a line of anything else fails} -body {
    search::parse "$output\nVCD info: dumpfile opened"
} -returnCodes error -match glob -result {*unparsed output line*}

test search-signed-c {the search never switches both banks on} -body {
    set result [search::run [file join $cases search_optimum.txt] 0 $folder]
    expr {[dict get $result cp] == 0 || [dict get $result cn] == 0}
} -result 1

test search-inside {an optimum inside the ranges gains nothing beyond them} -body {
    set result [search::run [file join $cases search_optimum.txt] 0 $folder]
    expr {abs([dict get $result beyond_gain_db]) < 1e-6}
} -result 1

proc multiply {a b} {
    lassign $a a_re a_im
    lassign $b b_re b_im
    list [expr {$a_re * $b_re - $a_im * $b_im}] [expr {$a_re * $b_im + $a_im * $b_re}]
}

proc reciprocal {a} {
    lassign $a re im
    set squared [expr {$re * $re + $im * $im}]
    list [expr {$re / $squared}] [expr {-$im / $squared}]
}

# V_load = i_r Z_p(s, 0) + i_cm (Z_p(s, cp) - Z_p(s, 0) - Z_n(cn)) at the
# signed r step s, which may lie past the DAC's range
proc load_term {terms step cp cn} {
    set bare [spectrum::add [dict get $terms y_p0] \
        [spectrum::add [spectrum::scale [dict get $terms y_r1] $step] [spectrum::scale [dict get $terms y_r2] [expr {$step * $step}]]]]
    set z_bare [reciprocal $bare]
    set z_p [reciprocal [spectrum::add $bare [spectrum::scale [dict get $terms y_up] $cp]]]
    set z_n [reciprocal [spectrum::add [dict get $terms y_n0] [spectrum::scale [dict get $terms y_un] $cn]]]
    set z_c [spectrum::add [spectrum::add $z_p [spectrum::scale $z_bare -1.0]] [spectrum::scale $z_n -1.0]]
    spectrum::add [multiply [dict get $terms i_r] $z_bare] [multiply [dict get $terms i_cm] $z_c]
}

# The optimum case with v_0 moved so that the IMD2 vanishes at the r step
# +40, past the end of the r range, with g at the step +9
proc beyond_case {path} {
    set channel [open [file join $::cases search_optimum.txt] r]
    set values [dict create]
    foreach line [split [read $channel] "\n"] {
        if {[llength $line] == 2} { dict set values {*}$line }
    }
    close $channel
    foreach label {f5 f35} {
        set terms [dict create]
        foreach name {y_p0 y_r1 y_r2 y_up y_n0 y_un i_cm a_g i_r} {
            dict set terms $name [list [dict get $values ${label}_${name}_re] [dict get $values ${label}_${name}_im]]
        }
        set load [load_term $terms 40 3 0]
        set v_0 [spectrum::scale [spectrum::add $load [spectrum::scale [dict get $terms a_g] 9]] -1.0]
        dict set values ${label}_v_0_re [lindex $v_0 0]
        dict set values ${label}_v_0_im [lindex $v_0 1]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    dict for {name value} $values { puts $channel "$name $value" }
    close $channel
    return $path
}

test search-beyond {an optimum past the end of r shows the gain beyond it} -body {
    set result [search::run [beyond_case [file join $folder beyond_r.txt]] 0 $folder]
    list [dict get $result r] [expr {[dict get $result beyond_gain_db] > 1.0}]
} -result {63 1}

test parse-range {a cp code past 15 fails} -body {
    search::parse [string map {"search.cp = 3" "search.cp = 16"} $output]
} -returnCodes error -match glob -result {*not a code from 0 to 15*}

test parse-infinite {an infinite IIP2 fails} -body {
    search::parse [string map {"search.iip2_dbm = 58.25" "search.iip2_dbm = inf"} $output]
} -returnCodes error -match glob -result {*not a finite number*}

test parse-twice {a line given twice fails} -body {
    search::parse "$output\nsearch.g = 40"
} -returnCodes error -match glob -result {*search.g twice*}

cleanupTests
