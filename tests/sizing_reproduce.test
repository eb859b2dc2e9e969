# Tests of the chosen design at tt against the committed report

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases sizing]
foreach library {report study feedback reproduce starts} {
    source [file join $root sizing lib $library.tcl]
}
set reproduced_report [file join $root build sizing reproduce sizing.md]
set reproduced_sizes [file join $root build sizing reproduce sizes.spice]
puts "comparing $reproduced_report with doc/sizing.md"

# Text of a file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The report at tt with one figure's cell set to a value
proc with_figure {text name value} {
    set prefix [expr {$name eq "rest_point" ? "| tt | no leakage |" : "| tt | 110.9 |"}]
    set column [dict get {supply_current 1 least_margin 2 gain 3 efficiency 4 rise_time 5 enc 6
        enc_feedback 7 rejection 8 phase_margin 9 rest_point 2} $name]
    set lines {}
    foreach line [split $text \n] {
        if {[string first $prefix $line] == 0} {
            set cells [sizing::reproduce::cells $line]
            lset cells $column $value
            set line "| [join $cells { | }] |"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# The verdict of one figure from a comparison
proc verdict {comparison name} {
    foreach item $comparison {
        if {[lindex $item 0] eq $name} {
            return [lindex $item 4]
        }
    }
    error "no figure $name in the comparison"
}

# The figures of the committed report at tt against the reproduction
if {[file exists $reproduced_report]} {
    set comparison [sizing::reproduce::compare [contents [file join $root doc sizing.md]] \
        [contents $reproduced_report] tt]
} else {
    set comparison "$reproduced_report is missing: run make build/sizing/reproduce/sizing.md"
}
foreach {name table keys column tolerance kind} $sizing::reproduce::figures {
    test sizing_reproduce-1.$name "the reproduced $column at tt lies within [expr {$kind eq "relative" ? "$tolerance %" : $tolerance}] of the committed report's" -body {
        foreach item $comparison {
            if {[lindex $item 0] eq $name} {
                lassign $item figure old new allowed met
                puts "  $name: committed $old, reproduced $new, allowed $allowed"
                return $met
            }
        }
        error $comparison
    } -result 1
}

test sizing_reproduce-1.sizes {the reproduced sizes file has every .param line of the committed one} -body {
    set lines {}
    foreach path [list [file join $root blocks csa sizes.spice] $reproduced_sizes] {
        lappend lines [lsearch -all -inline [split [contents $path] \n] .param*]
    }
    list [expr {[llength [lindex $lines 0]] > 20}] [expr {[lindex $lines 0] eq [lindex $lines 1]}]
} -result {1 1}

test sizing_reproduce-1.reference {the reproduced report has the committed report's section of the reference's numbers} -body {
    set sections {}
    foreach path [list [file join $root doc sizing.md] $reproduced_report] {
        regexp {## The reference's numbers\n.*?\n## } [contents $path] section
        lappend sections $section
    }
    list [expr {[string length [lindex $sections 0]] > 500}] [expr {[lindex $sections 0] eq [lindex $sections 1]}]
} -result {1 1}

test sizing_reproduce-1.corners {the reproduced report counts the device tables' corners from the locked limits} -body {
    regexp {at each of the (\d+) corners of the locked limits} [contents $reproduced_report] -> count
    set count
} -result 7

test sizing_reproduce-2.1 {a report compared with itself meets every figure} -body {
    set text [contents [file join $cases report_tt.md]]
    lmap item [sizing::reproduce::compare $text $text tt] {lindex $item 4}
} -result {1 1 1 1 1 1 1 1 1 1}

test sizing_reproduce-2.2 {every figure just past its tolerance fails, above and below} -body {
    set text [contents [file join $cases report_tt.md]]
    set base [sizing::reproduce::compare $text $text tt]
    set result {}
    foreach item $base {
        lassign $item name old new allowed
        foreach sign {1 -1} {
            set past [expr {$old + $sign * 1.01 * $allowed}]
            lappend result $name [verdict [sizing::reproduce::compare $text [with_figure $text $name $past] tt] $name]
        }
    }
    set result
} -result {supply_current 0 supply_current 0 least_margin 0 least_margin 0 gain 0 gain 0 efficiency 0 efficiency 0 rise_time 0 rise_time 0 enc 0 enc 0 enc_feedback 0 enc_feedback 0 rejection 0 rejection 0 phase_margin 0 phase_margin 0 rest_point 0 rest_point 0}

test sizing_reproduce-2.3 {every figure just inside its tolerance is met, above and below} -body {
    set text [contents [file join $cases report_tt.md]]
    set result {}
    foreach item [sizing::reproduce::compare $text $text tt] {
        lassign $item name old new allowed
        foreach sign {1 -1} {
            set inside [expr {$old + $sign * 0.99 * $allowed}]
            lappend result [verdict [sizing::reproduce::compare $text [with_figure $text $name $inside] tt] $name]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test sizing_reproduce-2.4 {a 2 % change of A0 and a 1 dB change of the rejection fail, in either report} -body {
    set text [contents [file join $cases report_tt.md]]
    set high [with_figure [with_figure $text gain [expr {14390 * 1.02}]] rejection 15.1]
    list [verdict [sizing::reproduce::compare $text $high tt] gain] [verdict [sizing::reproduce::compare $high $text tt] gain] \
        [verdict [sizing::reproduce::compare $text $high tt] rejection] [verdict [sizing::reproduce::compare $high $text tt] rejection]
} -result {0 0 0 0}

test sizing_reproduce-2.5 {a report without the row of tt fails, as committed and as reproduced} -body {
    set good [contents [file join $cases report_tt.md]]
    set missing [contents [file join $cases report_no_tt.md]]
    list [catch {sizing::reproduce::compare $good $missing tt} one] $one \
        [catch {sizing::reproduce::compare $missing $good tt} two] $two
} -result {1 {sizing: the table with the columns Corner, Supply (uA), Least margin (mV), A0, Efficiency (%), Rise time (ns), ENC (e), ENC of the feedback alone (e), Rejection (dB), Least phase margin (deg) has no row of tt} 1 {sizing: the table with the columns Corner, Supply (uA), Least margin (mV), A0, Efficiency (%), Rise time (ns), ENC (e), ENC of the feedback alone (e), Rejection (dB), Least phase margin (deg) has no row of tt}}

test sizing_reproduce-2.6 {a garbled number and a row short of a cell fail} -body {
    set good [contents [file join $cases report_tt.md]]
    list [catch {sizing::reproduce::compare $good [contents [file join $cases report_garbled.md]] tt} one] $one \
        [catch {sizing::reproduce::compare [contents [file join $cases report_short_row.md]] $good tt} two] $two
} -result {1 {sizing: A0 at tt in the reproduced report is '1439O', not a number} 1 {sizing: a row of the table with the columns Corner, Leakage, AOUT (V), Least margin (mV) has 10 cells, not 11}}

test sizing_reproduce-2.7 {a report without a table, with a table twice, or empty fails} -body {
    set good [contents [file join $cases report_tt.md]]
    regexp {\n(\| Corner \| Leakage .*?)\n\n} $good -> feedback
    list [catch {sizing::reproduce::compare $good [string map [list $feedback ""] $good] tt} one] $one \
        [catch {sizing::reproduce::compare $good "$good\n$feedback\n" tt} two] $two \
        [catch {sizing::reproduce::compare "" $good tt} three] $three
} -result {1 {sizing: the report has no table with the columns Corner, Leakage, AOUT (V), Least margin (mV)} 1 {sizing: the report has two tables with the columns Corner, Leakage, AOUT (V), Least margin (mV)} 1 {sizing: the report has no table with the columns Corner, Supply (uA), Least margin (mV), A0, Efficiency (%), Rise time (ns), ENC (e), ENC of the feedback alone (e), Rejection (dB), Least phase margin (deg)}}

test sizing_reproduce-3.1 {the sizes file gives the chosen core, candidate and the two searched choices} -body {
    sizing::reproduce::chosen [file join $cases sizes_chosen.spice]
} -result {alternative regulated candidate servo choices {compensation 0.05e-12 vcp_width 2.75}}

test sizing_reproduce-3.2 {an unknown design, a choice off the study's list, a missing choice and a missing file stop} -body {
    set result {}
    foreach name {sizes_unknown_design sizes_off_list sizes_no_vcp sizes_nowhere} {
        catch {sizing::reproduce::chosen [file join $cases $name.spice]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    set result
} -result {{sizing: sizes_unknown_design.spice names the design folded_servo, which the study does not have} {sizing: sizes_off_list.spice has cc_c=60f, which is none of the study's choices of compensation} {sizing: sizes_no_vcp.spice has no mc2_w in u} {sizing: no sizes file sizes_nowhere.spice}}

test sizing_reproduce-4.1 {the starts at tt agree or differ as the committed report says} -body {
    if {![file exists $reproduced_report]} {
        error "$reproduced_report is missing: run make reproduce"
    }
    set committed [sizing::starts::verdicts [contents [file join $root doc sizing.md]] tt]
    set reproduced [sizing::starts::verdicts [contents $reproduced_report] tt]
    expr {$committed eq $reproduced ? "same" : "committed $committed, reproduced $reproduced"}
} -result same

test sizing_reproduce-4.2 {a start that differs, a row short of a cell, an unread cell and a missing section are told apart or stop} -body {
    set row "| tt | no leakage | 0.604 V, 109.3 uA | 0.604 V, 109.3 uA, Newton; agrees | 0.310 V, 19.9 uA, pseudo-transient; differs: AOUT -294.0 mV | failed: no result | 0.604 V, 109.3 uA, gmin stepping; agrees |"
    set text "### One operating point from every start\n\n$row\n\n## Next"
    list [sizing::starts::verdicts $text tt] \
        [catch {sizing::starts::verdicts [string map {"| failed: no result " ""} $text] tt} one] $one \
        [catch {sizing::starts::verdicts [string map {"; agrees |" " |"} $text] tt} two] [string range $two 0 30] \
        [catch {sizing::starts::verdicts "## Other\n$row" tt} three] $three \
        [catch {sizing::starts::verdicts $text ss_cold} four] $four
} -result {{{{no leakage} agrees differs failed agrees}} 1 {sizing: a row of the starts at tt has 6 cells, not 7} 1 {sizing: a start at tt reads '0.} 1 {sizing: the report has no section of the starts} 1 {sizing: the section of the starts has no row of ss_cold}}

cleanupTests
