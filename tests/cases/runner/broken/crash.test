package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe
test fine {a passing case} -body {expr {1 + 1}} -result 2
error "the file stops before its totals"
