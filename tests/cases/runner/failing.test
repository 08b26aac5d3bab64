package require tcltest 2.5
namespace import ::tcltest::*

test failing-1 {one test that fails} -body {
    expr {1 + 1}
} -result 3

cleanupTests
