# Runner case with a miss giving another value

package require tcltest
namespace import ::tcltest::*

test case-plain {a plain test passes} -body {
    expr {1 + 1}
} -result 2

test case-short {the listed test returns 2} -body {
    expr {2}
} -result 0

cleanupTests
