package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe
test sum_right {a passing case} -body {expr {1 + 1}} -result 2
test sum_wrong {a failing case that is listed} -body {expr {1 + 1}} -result 3
test product_wrong {a failing case that is not listed} -body {expr {2 * 2}} -result 5
cleanupTests
