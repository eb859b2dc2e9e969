# Tests of the feedback's leakage bench and its table

package require tcltest
namespace import tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach library {reference corners runner sweep tables core benches evaluate report targets feedback leakage} {
    source [file join $root sizing lib $library.tcl]
}
puts "running leakage tests"

set design [dict create name small devices [list \
    [sizing::core::mos M3 sg13_lv_nmos AOUT g3 n2 VSS 1 1 1 "folded cascode"] \
    [sizing::core::mos K sg13_lv_nmos AIN q x VSS 0.15 40 1 "feedback: sink from AIN"] \
    [sizing::core::mos P sg13_lv_pmos AIN g VDD VDD 0.3 10 1 "feedback: source into AIN"] \
    [sizing::core::mim CG g VDD 1e-12 "feedback: integrator"]]]

test sizing_leakage-1.1 {each feedback transistor gets a copy with its gate on its source and VDD across it, and nothing else does} -body {
    lassign [sizing::leakage::lines $design] devices prints
    list $devices [regexp -all {print leak_} $prints] [string match {*@n.xlk.nsg13_lv_nmos\[ide\]*} $prints]
} -result {{Xlk vdd 0 0 0 sg13_lv_nmos w=0.15u l=40u ng=1
Xlp 0 vdd vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1} 2 1}

test sizing_leakage-1.2 {a design without a feedback transistor, or with a device of another type, stops} -body {
    set none [dict create name none devices [list [sizing::core::mos M3 sg13_lv_nmos a b c VSS 1 1 1 "folded cascode"]]]
    set odd [dict create name odd devices [list [sizing::core::mos H sg13_hv_nmos a b c VSS 1 1 1 "feedback: odd"]]]
    list [catch {sizing::leakage::lines $none} one] $one [catch {sizing::leakage::lines $odd} two] $two
} -result {1 {sizing: none has no feedback transistor for the leakage bench} 1 {sizing: H is a sg13_hv_nmos, not a kit MOS of the leakage bench}}

test sizing_leakage-2.1 {the reading needs every named leakage as a number} -body {
    list [sizing::leakage::read {K P} {name l} "leak_k = 5.8e-10\nleak_p = 1.2e-11"] \
        [catch {sizing::leakage::read {K P} {name l} "leak_k = 5.8e-10"} one] $one \
        [catch {sizing::leakage::read {K P} {name l} "leak_k = nan\nleak_p = 1e-12"} two] $two
} -result {{K 5.8e-10 P 1.2e-11} 1 {sizing: the leakage bench printed no leakage of P} 1 {sizing: ngspice printed leak_k = nan}}

test sizing_leakage-3.1 {the table gives each current and leakage in pA and the ratio at the last corner, and a missing current stops} -body {
    set full [dict create 0 [dict create ss_cold [dict create currents {K 2e-12 P 50e-12}] \
        ff_hot [dict create currents {K 14e-12 P 300e-12}]]]
    set leakages [dict create ss_cold {K 0.14e-12 P 0.05e-12} ff_hot {K 580e-12 P 12e-12}]
    set text [sizing::leakage::section $design $full $leakages]
    set short [dict create 0 [dict create ss_cold [dict create currents {K 2e-12}] ff_hot [dict create currents {K 14e-12 P 300e-12}]]]
    list [string match "*| K | 2 | 0.14 | 14 | 580 | 41.4 |*" $text] [string match "*| P | 50 | 0.05 | 300 | 12 | 0.04 |*" $text] \
        [catch {sizing::leakage::section $design $short $leakages} message] $message
} -result {1 1 1 {sizing: the design's run gives no current of P at ss_cold}}

test sizing_leakage-4.1 {the last report's currents are read by name and corner with its commit} -body {
    set previous [sizing::leakage::previous [file join $root tests cases sizing report_leakage.md]]
    list [dict get $previous commit] [dict get $previous figures K] [format %.4g [dict get $previous figures P ff_hot]]
} -result {0a1b2c3 {ss_cold 7.89e-14 ff_hot 8.27e-11} 2.78e-10}

test sizing_leakage-4.2 {a report without its commit, its section or whole rows, or with a current that is not a number, stops} -body {
    set result {}
    foreach case {no_commit no_section short_row garbled missing} {
        catch {sizing::leakage::previous [file join $root tests cases sizing report_leakage_$case.md]} message
        lappend result [regsub -all {/\S*/} $message {}]
    }
    join $result \n
} -result {sizing: report_leakage_no_commit.md names no commit in its header
sizing: report_leakage_no_section.md has no section of the feedback's currents against their leakage
sizing: report_leakage_short_row.md has a row of the leakage table with 5 cells, not 6: | P | 26.2 | 0.0553 | 278 | 12.2 |
sizing: the leakage table of report_leakage_garbled.md gives K a current none at ss_cold
sizing: no sizing report report_leakage_missing.md to take the last run's currents from}

test sizing_leakage-4.3 {the table gives the last run's currents beside this run's, and a transistor new since then says so} -body {
    set full [dict create 0 [dict create ss_cold [dict create currents {K 2e-12 P 50e-12}] \
        ff_hot [dict create currents {K 14e-12 P 300e-12}]]]
    set leakages [dict create ss_cold {K 0.14e-12 P 0.05e-12} ff_hot {K 580e-12 P 12e-12}]
    set previous [dict create commit 0a1b2c3 figures {K {ss_cold 7.89e-14 ff_hot 2.38e-8}}]
    set text [sizing::leakage::section $design $full $leakages $previous]
    list [string match "*| Current at ss_cold at 0a1b2c3 (pA) | Current at ff_hot at 0a1b2c3 (pA) |*" $text] \
        [string match "*| K | 2 | 0.14 | 14 | 580 | 41.4 | 0.0789 | 2.38e+04 |*" $text] \
        [string match "*| P | 50 | 0.05 | 300 | 12 | 0.04 | not in that run | not in that run |*" $text]
} -result {1 1 1}

cleanupTests
