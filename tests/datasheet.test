# ============================================================================
# datasheet.test  Datasheet tables from a synthetic sign-off run
# ============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl datasheet.tcl]

set case [file join [file dirname [info script]] cases datasheet_run]
set scratch [file normalize [file join [file dirname [info script]] .. build tests datasheet]]

# A fresh copy of the case, with the report times that expected.rst names
proc fresh {} {
    global case scratch
    file delete -force $scratch
    file mkdir $scratch
    foreach item [glob -directory $case *] {
        file copy $item $scratch
    }
    file mtime [file join $scratch dobber_quad report.json] [clock scan "2026-12-21 03:25:00" -gmt 1]
    file mtime [file join $scratch mixer_core report.json] [clock scan "2026-12-21 03:27:00" -gmt 1]
    return $scratch
}

proc edit {path from to} {
    set text [datasheet::read_text $path]
    if {[string first $from $text] < 0} {
        error "edit: '$from' is not in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

proc document {folder} {
    set runs [datasheet::runs [file join $folder dobber_quad] [file join $folder mixer_core]]
    return [datasheet::document [datasheet::read_text [file join $folder template.rst]] $runs $folder]
}

proc lines_with {text pattern} {
    return [lsearch -all -inline -regexp [split $text "\n"] $pattern]
}

# ----------------------------------------------------------------------------
# Worst, typical and median
# ----------------------------------------------------------------------------

test worst-low-second {the least value is taken when it comes second} -body {
    datasheet::worst {tt 12.0 ss_hot 8.5} low
} -result {ss_hot 8.5}

test worst-low-first {the least value is taken when it comes first} -body {
    datasheet::worst {tt 8.5 ss_hot 12.0} low
} -result {tt 8.5}

test worst-high-second {the greatest value is taken when it comes second} -body {
    datasheet::worst {tt 0.25 ss_hot 0.65} high
} -result {ss_hot 0.65}

test worst-high-first {the greatest value is taken when it comes first} -body {
    datasheet::worst {tt 0.65 ss_hot 0.25} high
} -result {tt 0.65}

test worst-empty {no value has no worst} -body {
    datasheet::worst {} low
} -returnCodes error -match glob -result {*no value*}

test median-even {the median of an even count is the mean of the middle two} -body {
    datasheet::median {61.3 45.5 50.0 40.0}
} -result 47.75

test median-odd {the median of an odd count is the middle value} -body {
    datasheet::median {61.3 40.0 45.5}
} -result 45.5

test typical-tt-worse {of two tt values the worse is typical, in both orders} -body {
    list [datasheet::typical {tt 2.25 tt 2.251 ss_hot 2.4} high] [datasheet::typical {tt 2.251 tt 2.25} high]
} -result {2.251 2.251}

test typical-samples {the typical value of mismatch samples is their median} -body {
    datasheet::typical {{tt sample 1} 38.5 {tt sample 2} 57.1} low
} -result 47.8

# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

test document-tables {the synthetic run gives exactly the expected tables} -setup {
    set folder [fresh]
} -body {
    lassign [document $folder] text plots
    expr {$text eq [datasheet::read_text [file join $case expected.rst]]}
} -result 1

test document-electrical-rows {gain, IIP3 and model rows carry the worst and where it lies} -setup {
    set folder [fresh]
} -body {
    lassign [document $folder] text plots
    lmap line [lines_with $text {^(Conversion gain at 10 MHz IF  |IIP3|Model gain)}] {lrange [regexp -all -inline {\S+(?: \S+)*} $line] 1 3}
} -result {{{at least 8} 12.25 {8.50 (ss_hot)}} {{at least -12} -9.5 {-9.5 (tt)}} {{at most 0.5} 0.25 {0.65 (ss_hot)}}}

test document-pending-port {port rows pending in the report read as not in this run} -setup {
    set folder [fresh]
} -body {
    lassign [document $folder] text plots
    llength [lines_with $text {^(Unknown outputs|Setup slack|Hold slack|Routing violations).*not in this run  not in this run.*open$}]
} -result 4

test document-model-overlay {the model curve is drawn only where the run prints the pole} -setup {
    set folder [fresh]
} -body {
    lassign [document $folder] text plots
    set script [dict get $plots [file join $folder datasheet_gain.png]]
    list [regexp -all {title "[^"]*, model"} $script] [string match {*12 + 10*log10(1 + (10.0/85)**2)*title "tt, model"*} $script]
} -result {1 1}

test document-sample-points {the IIP2 plot holds each sample's four figures} -setup {
    set folder [fresh]
} -body {
    lassign [document $folder] text plots
    lines_with [dict get $plots [file join $folder datasheet_iip2.png]] {^[12] }
} -result {{1 38.5 50.3 41.3 45.5} {2 60 63.5 57.1 61.3}}

test document-model-not-in-run {a pending model bench leaves its columns as not in this run} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec values.csv] "model_gain,tt,0.25,dB,schematic\nmodel_gain,ss_hot,0.65,dB,schematic\n" ""
    file delete -force [file join $folder dobber_quad spec model]
} -body {
    lassign [document $folder] text plots
    list [llength [lines_with $text {^(tt|ss_hot)  .*not in this run  not in this run$}]] \
        [llength [lines_with $text {^Model gain .*not in this run  not in this run .* open$}]] \
        [regexp -all {title "[^"]*, model"} [dict get $plots [file join $folder datasheet_gain.png]]]
} -result {2 1 0}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

test missing-folder {a missing report folder is refused} -setup {
    set folder [fresh]
} -body {
    datasheet::runs [file join $folder nothing] [file join $folder mixer_core]
} -returnCodes error -match glob -result {*report folder */nothing is missing}

test missing-report {a folder without report.json is refused} -setup {
    set folder [fresh]
    file delete [file join $folder mixer_core report.json]
} -body {
    datasheet::runs [file join $folder dobber_quad] [file join $folder mixer_core]
} -returnCodes error -match glob -result {*report.json is missing*}

test garbled-report {a report that is not JSON is refused} -setup {
    set folder [fresh]
    edit [file join $folder mixer_core report.json] {"verdict": "PASS",} {"verdict": PASS,}
} -body {
    datasheet::runs [file join $folder dobber_quad] [file join $folder mixer_core]
} -returnCodes error -match glob -result {*is not a sign-off report*}

test swapped-folders {the two report folders given the other way round are refused} -setup {
    set folder [fresh]
} -body {
    datasheet::runs [file join $folder mixer_core] [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*is the report of mixer_core, where that of dobber_quad was expected}

test missing-figure {a bench that does not print a gain point is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec bandwidth ss_hot post.log] "gain_70mhz_db = 6.5\n" ""
} -body {
    document $folder
} -returnCodes error -match glob -result {*bandwidth/ss_hot prints no gain_70mhz_db}

test missing-trim-sample {a sample with no trim run folder is refused} -setup {
    set folder [fresh]
    file delete -force [file join $folder dobber_quad spec trim tt_sample_2]
} -body {
    document $folder
} -returnCodes error -match glob -result {*run folder */tt_sample_2 is missing}

test garbled-figure {a printed figure that is not a number is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec bandwidth tt post.log] "gain_40mhz_db = 11.5" "gain_40mhz_db = 11.5x"
} -body {
    document $folder
} -returnCodes error -match glob -result {*gain_40mhz_db, gives '11.5x', which is not a number}

test unparsed-log-line {a post log line that is no figure is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec conversion ss_hot post.log] "gain_db = 8.5" "gain_db 8.5"
} -body {
    document $folder
} -returnCodes error -match glob -result {*has an unparsed line 'gain_db 8.5'}

test figure-twice {a figure printed twice with different values is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec conversion tt post.log] "gain_db = 12.25\n" "gain_db = 12.25\ngain_db = 12.5\n"
} -body {
    document $folder
} -returnCodes error -match glob -result {*prints gain_db with different values (12.25, 12.5)}

test garbled-command-figure {a figure line of a command log that is not a number is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec model tt command.log] "model.model_gain_db = 12" "model.model_gain_db = twelve"
} -body {
    document $folder
} -returnCodes error -match glob -result {*model.model_gain_db, gives 'twelve', which is not a number}

test command-log-text {a command log's other lines are passed over and the bench prefix is dropped} -setup {
    set folder [fresh]
} -body {
    set printed [datasheet::figures [file join $folder dobber_quad spec model tt]]
    list [datasheet::figure $printed model_gain_db] [datasheet::figure $printed model_if_pole_mhz]
} -result {12 85}

test garbled-values {a value that is not a number is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec values.csv] "gain,tt,12.25," "gain,tt,abc,"
} -body {
    datasheet::runs [file join $folder dobber_quad] [file join $folder mixer_core]
} -returnCodes error -match glob -result {*row gain at tt, gives 'abc', which is not a number}

test short-values-line {a values line with a field missing is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec values.csv] "iip3,tt,-9.5,dBm,schematic" "iip3,tt,-9.5,dBm"
} -body {
    datasheet::runs [file join $folder dobber_quad] [file join $folder mixer_core]
} -returnCodes error -match glob -result {*has an unparsed line 'iip3,tt,-9.5,dBm'}

test absent-not-pending {a row with no figure that the report does not hold as pending is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad report.json] {"pending": "the Icarus reset test of the port is not built yet"} {"note": "none"}
} -body {
    document $folder
} -returnCodes error -match glob -result {*row port_reset has no figure in *, and the report does not show it as pending or not run}

test absent-passed {a passed row whose figures are missing is refused} -setup {
    set folder [fresh]
    edit [file join $folder dobber_quad spec values.csv] "gate_trim_gain,tt,0.125,dB,schematic\n" ""
} -body {
    document $folder
} -returnCodes error -match glob -result {*row gate_trim_gain has no figure*}

test missing-marker {a document without one of the markers is refused} -setup {
    set folder [fresh]
    edit [file join $folder template.rst] ".. datasheet:range end\n" ""
} -body {
    document $folder
} -returnCodes error -match glob -result {*no '.. datasheet:range begin' and '.. datasheet:range end' marker lines*}

test missing-layout-check {a core run without its LVS check is refused} -setup {
    set folder [fresh]
    edit [file join $folder mixer_core report.json] {"lvs": } {"lvs_old": }
} -body {
    document $folder
} -returnCodes error -match glob -result {*has no lvs check}

# ----------------------------------------------------------------------------
# Trim table and floor readings
# ----------------------------------------------------------------------------

proc trim_log {folder sample} {
    return [file join $folder dobber_quad spec trim tt_sample_$sample command.log]
}

# The floor check's lines taken from sample 1 and printed by sample 2
proc move_floor {folder} {
    set lines [split [datasheet::read_text [trim_log $folder 1]] "\n"]
    set floor [lsearch -all -inline -glob $lines floor_*]
    set channel [open [trim_log $folder 1] w]
    puts -nonewline $channel [join [lsearch -all -inline -not -glob $lines floor_*] "\n"]
    close $channel
    set channel [open [trim_log $folder 2] a]
    puts $channel [join $floor "\n"]
    close $channel
}

# Trimmed 5 and 35 MHz cells of each sample in the README table
proc table_trimmed {folder} {
    set cells {}
    foreach line [lines_with [trim_table::table [file join $folder dobber_quad]] {^\| \d+ \|}] {
        lappend cells [lmap cell [lrange [split $line |] 10 11] {string trim $cell}]
    }
    return $cells
}

# The same cells in the datasheet's IIP2 table
proc datasheet_trimmed {folder} {
    lassign [document $folder] text plots
    set cells {}
    foreach line [lines_with $text {^\d+  +\d+\.\d  +\d+\.\d  }] {
        lappend cells [lrange [regexp -all -inline {\S+(?: \S+)*} $line] 3 4]
    }
    return $cells
}

test trim-table {the synthetic run gives exactly the expected README table} -setup {
    set folder [fresh]
} -body {
    trim_table::table [file join $folder dobber_quad]
} -result {| Sample | Untrimmed 5 MHz (dBm) | Untrimmed 35 MHz (dBm) | g | r | cp | cn | Passes | Model (dBm) | Trimmed 5 MHz (dBm) | Trimmed 35 MHz (dBm) | Model - pair (dB) | 125 C (dBm) | IF offset (mV) | Mid half-sum 5 MHz (uV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 38.5 | 41.3 | 29 | 63 | 0 | 12 | 2 | 53.5 | 50.3 | 45.5 (floor) | +8.0 | 44.0 | -8.4 | 48.6 |
| 2 | 60.0 | 57.1 | 32 | 54 | 0 | 1 | 2 | 66.0 | 63.5 (floor) | 61.3 | +4.7 | 50.6 | 5.7 | 51.2 |

The floor check of sample 1 read its shipped code's pair again with the tones lowered, which moved the IIP2 by +1.4 dB and left 0.50 uV of IMD2 at 5 MHz and 0.30 uV at 35 MHz off the second-order law.
Above the floor, the model and the pair differ by more than 3 dB at the worse IF in sample 2 at 35 MHz (model 66.0 dBm, pair 61.3 dBm, +4.7 dB).}

# Twice the floor is 1.0 uV at 5 MHz and 0.6 uV at 35 MHz. Sample 1 prints
# the floor check and sample 2 comes after it, and the floor is then moved
# to sample 2, so that each sample is read both before and after the one
# that printed the floor.
foreach {order move} {floor-first 0 floor-last 1} {
    test $order-under {an IMD2 just under twice the floor is marked, in both tables} -setup {
        set folder [fresh]
        edit [trim_log $folder 1] "imd2_trimmed_5mhz_uv = 1.2\n" "imd2_trimmed_5mhz_uv = 0.999\n"
        edit [trim_log $folder 2] "imd2_trimmed_35mhz_uv = 2\n" "imd2_trimmed_35mhz_uv = 0.599\n"
        if {$move} { move_floor $folder }
    } -body {
        list [table_trimmed $folder] [datasheet_trimmed $folder]
    } -result {{{{50.3 (floor)} {45.5 (floor)}} {{63.5 (floor)} {61.3 (floor)}}} {{{50.3 (floor)} {45.5 (floor)}} {{63.5 (floor)} {61.3 (floor)}}}}

    test $order-over {an IMD2 just over twice the floor is not marked, in both tables} -setup {
        set folder [fresh]
        edit [trim_log $folder 1] "imd2_trimmed_5mhz_uv = 1.2\n" "imd2_trimmed_5mhz_uv = 1.001\n"
        edit [trim_log $folder 1] "imd2_trimmed_35mhz_uv = 0.55\n" "imd2_trimmed_35mhz_uv = 0.601\n"
        edit [trim_log $folder 2] "imd2_trimmed_5mhz_uv = 0.9\n" "imd2_trimmed_5mhz_uv = 1.001\n"
        edit [trim_log $folder 2] "imd2_trimmed_35mhz_uv = 2\n" "imd2_trimmed_35mhz_uv = 0.601\n"
        if {$move} { move_floor $folder }
    } -body {
        list [table_trimmed $folder] [datasheet_trimmed $folder]
    } -result {{{50.3 45.5} {63.5 61.3}} {{50.3 45.5} {63.5 61.3}}}
}

test floor-equal {an IMD2 of exactly twice the floor is not marked} -setup {
    set folder [fresh]
    edit [trim_log $folder 1] "imd2_trimmed_5mhz_uv = 1.2\n" "imd2_trimmed_5mhz_uv = 1\n"
} -body {
    lindex [table_trimmed $folder] 0
} -result {50.3 {45.5 (floor)}}

test floor-sentence-sample {the floor sentence names the sample that printed the check} -setup {
    set folder [fresh]
    move_floor $folder
} -body {
    lines_with [trim_table::table [file join $folder dobber_quad]] {^The floor check}
} -result {{The floor check of sample 2 read its shipped code's pair again with the tones lowered, which moved the IIP2 by +1.4 dB and left 0.50 uV of IMD2 at 5 MHz and 0.30 uV at 35 MHz off the second-order law.}}

test floor-none {a run where no sample prints the floor check is refused, in both tables} -setup {
    set folder [fresh]
    set text [datasheet::read_text [trim_log $folder 1]]
    set channel [open [trim_log $folder 1] w]
    puts -nonewline $channel [join [lsearch -all -inline -not -glob [split $text "\n"] floor_*] "\n"]
    close $channel
} -body {
    list [catch {trim_table::table [file join $folder dobber_quad]} message] $message \
        [catch {document $folder} message] $message
} -match glob -result {1 {*no sample prints the floor check*} 1 {*no sample prints the floor check*}}

test floor-figure-missing {a floor check without one of its figures is refused, in both tables} -setup {
    set folder [fresh]
    edit [trim_log $folder 1] "floor_imd2_35mhz_uv = 0.3\n" ""
} -body {
    list [catch {trim_table::table [file join $folder dobber_quad]} message] $message \
        [catch {document $folder} message] $message
} -match glob -result {1 {*sample 1 prints the floor check without floor_imd2_35mhz_uv} 1 {*sample 1 prints the floor check without floor_imd2_35mhz_uv}}

test floor-twice {a floor check printed by two samples is refused} -setup {
    set folder [fresh]
    set channel [open [trim_log $folder 2] a]
    puts $channel [join [lsearch -all -inline -glob [split [datasheet::read_text [trim_log $folder 1]] "\n"] floor_*] "\n"]
    close $channel
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*samples 1, 2 all print the floor check*}

test gap-none {no sample above the floor more than 3 dB from its model} -setup {
    set folder [fresh]
    edit [trim_log $folder 2] "model_error_35mhz_db = 4.7\n" "model_error_35mhz_db = 2.9\n"
} -body {
    lindex [split [trim_table::table [file join $folder dobber_quad]] "\n"] end
} -result {No sample above the floor has its model and pair more than 3 dB apart at the worse IF.}

test gap-two {two samples above the floor, one with the pair above the model} -setup {
    set folder [fresh]
    edit [trim_log $folder 1] "imd2_trimmed_35mhz_uv = 0.55\n" "imd2_trimmed_35mhz_uv = 0.7\n"
    edit [trim_log $folder 2] "model_error_35mhz_db = 4.7\n" "model_error_35mhz_db = -3.2\n"
} -body {
    lindex [split [trim_table::table [file join $folder dobber_quad]] "\n"] end
} -result {Above the floor, the model and the pair differ by more than 3 dB at the worse IF in sample 1 at 35 MHz (model 53.5 dBm, pair 45.5 dBm, +8.0 dB) and sample 2 at 35 MHz (model 66.0 dBm, pair 61.3 dBm, -3.2 dB).}

test gap-worse-if {the difference is read at the IF where the pair is worse} -setup {
    set folder [fresh]
    edit [trim_log $folder 2] "iip2_5mhz_dbm = 63.5\n" "iip2_5mhz_dbm = 59.5\n"
    edit [trim_log $folder 2] "imd2_trimmed_5mhz_uv = 0.9\n" "imd2_trimmed_5mhz_uv = 1.5\n"
    edit [trim_log $folder 2] "model_error_5mhz_db = 3.5\n" "model_error_5mhz_db = 7.5\n"
} -body {
    lindex [split [trim_table::table [file join $folder dobber_quad]] "\n"] end
} -result {Above the floor, the model and the pair differ by more than 3 dB at the worse IF in sample 2 at 5 MHz (model 67.0 dBm, pair 59.5 dBm, +7.5 dB).}

test trim-table-missing-figure {a sample without a column's figure is refused} -setup {
    set folder [fresh]
    edit [trim_log $folder 2] "if_offset_mv = 5.7\n" ""
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*sample 2 prints no if_offset_mv}

test trim-table-old-names {a log with the fifth-order figures and no pair figures is refused} -setup {
    set folder [fresh]
    edit [trim_log $folder 1] "stay_5mhz_uv = 48.6\n" "fifth_5mhz_uv = 48.6\n"
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*sample 1 prints no stay_5mhz_uv}

test trim-table-garbled {a trim figure that is not a number is refused} -setup {
    set folder [fresh]
    edit [trim_log $folder 1] "trim_passes = 2\n" "trim_passes = two\n"
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*gives 'two' for trim_passes, which is not a number}

test trim-table-half-code {a code that is not whole is refused} -setup {
    set folder [fresh]
    edit [trim_log $folder 2] "code_r = 54\n" "code_r = 54.5\n"
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*sample 2 prints code_r = 54.5, which is not a whole code}

test trim-table-no-log {a sample folder without its command log is refused} -setup {
    set folder [fresh]
    file delete [trim_log $folder 2]
} -body {
    trim_table::table [file join $folder dobber_quad]
} -returnCodes error -match glob -result {*tt_sample_2/command.log is missing}

test range-differs {samples whose r range differs are refused} -setup {
    set folder [fresh]
    edit [trim_log $folder 2] "r_range_code63_pct = -0.533\n" "r_range_code63_pct = -0.541\n"
} -body {
    document $folder
} -returnCodes error -match glob -result {*r range of sample 2 (+0.513, -0.541) differs from that of sample 1 (+0.513, -0.533)*}

# ----------------------------------------------------------------------------
# Whole run with plots
# ----------------------------------------------------------------------------

test main-plots {the command writes the document and two small plots} -setup {
    set folder [fresh]
    file copy [file join $folder template.rst] [file join $folder datasheet.rst]
} -body {
    datasheet::main [list [file join $folder datasheet.rst] [file join $folder dobber_quad] [file join $folder mixer_core]]
    list [expr {[datasheet::read_text [file join $folder datasheet.rst]] eq [datasheet::read_text [file join $case expected.rst]]}] \
        {*}[lmap name {datasheet_gain.png datasheet_iip2.png} {expr {[file size [file join $folder $name]] < 60000}}]
} -result {1 1 1}

test main-failure-keeps-document {a failing run leaves the document as it was} -setup {
    set folder [fresh]
    file copy [file join $folder template.rst] [file join $folder datasheet.rst]
    edit [file join $folder dobber_quad spec bandwidth tt post.log] "bw_mhz = 80.3\n" ""
} -body {
    catch {datasheet::main [list [file join $folder datasheet.rst] [file join $folder dobber_quad] [file join $folder mixer_core]]} message
    list [string match "*prints no bw_mhz" $message] \
        [expr {[datasheet::read_text [file join $folder datasheet.rst]] eq [datasheet::read_text [file join $case template.rst]]}]
} -result {1 1}

cleanupTests
