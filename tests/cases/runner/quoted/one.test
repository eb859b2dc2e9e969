package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose pe
test text_wrong {a failing case whose listed reason holds list characters} -body {string length ab} -result 3
cleanupTests
