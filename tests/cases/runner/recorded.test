# Runner case with a miss giving its recorded result

package require tcltest
namespace import ::tcltest::*

test case-plain {a plain test passes} -body {
    expr {1 + 1}
} -result 2

test case-short {the listed test returns 1} -body {
    expr {1}
} -result 0

cleanupTests
