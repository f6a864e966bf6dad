# Runner case with a miss raising an error

package require tcltest
namespace import ::tcltest::*

test case-plain {a plain test passes} -body {
    expr {1 + 1}
} -result 2

test case-short {the listed test dies on an ngspice error} -body {
    error "ngspice exited with status 1"
} -result 0

cleanupTests
