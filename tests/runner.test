# Tests of the unit test runner

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe

set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests runner]
file mkdir $scratch

# Run the runner on a suite and return its exit code, summary and output
proc run_suite {suite} {
    set summary [file join $::scratch $suite.summary]
    file delete $summary
    set code [catch {exec tclsh [file join $::here all.tcl] \
        [file join $::here cases runner $suite] $summary} output]
    set line ""
    if {[file exists $summary]} {
        set handle [open $summary]
        set line [gets $handle]
        close $handle
    }
    return [list $code $line $output]
}

test runner_counts {passes and failures are counted, listed or not} -body {
    lrange [run_suite mixed] 0 1
} -result {1 {1 passed, 2 failed}}
test runner_listed_miss {a listed miss is named with its reason} -body {
    string match "*FAIL sum_wrong (listed miss: the expected sum is wrong on purpose)*" \
        [lindex [run_suite mixed] 2]
} -result 1
test runner_reason_as_written {a listed reason with quotes, braces and a semicolon is printed as written} -body {
    set result [run_suite quoted]
    list [lindex $result 0] [lindex $result 1] [string match \
        {*FAIL text_wrong (listed miss: a reason with "quotes", {braces} and a semicolon; as written)*} \
        [lindex $result 2]]
} -result {0 {0 passed, 1 failed} 1}
test runner_unlisted {an unlisted failure fails the run} -body {
    string match "*unlisted failure: product_wrong*" [lindex [run_suite mixed] 2]
} -result 1
test runner_crash {a file that stops before its totals fails the run} -body {
    set result [run_suite broken]
    list [lindex $result 0] [string match "*crash.test printed no totals*" [lindex $result 2]]
} -result {1 1}
test runner_empty {a suite with no test fails the run} -body {
    set result [run_suite empty]
    list [lindex $result 0] [lindex $result 1]
} -result {1 {0 passed, 1 failed}}

cleanupTests
