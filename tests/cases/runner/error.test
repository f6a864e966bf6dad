# Runner case with a miss raising an error

package require tcltest
namespace import ::tcltest::*

test case-plain {a plain test passes} -body {
    expr {1 + 1}
} -result 2

test case-short {the listed test raises an error, as a failed ngspice run does} -body {
    error "ngspice exited with status 1"
} -result 0

cleanupTests
