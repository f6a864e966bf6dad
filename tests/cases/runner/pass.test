# Runner case with a miss that passes

package require tcltest
namespace import ::tcltest::*

test case-plain {a plain test passes} -body {
    expr {1 + 1}
} -result 2

test case-short {the listed test returns 0} -body {
    expr {0}
} -result 0

cleanupTests
