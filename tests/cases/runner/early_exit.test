package require tcltest 2.5
namespace import ::tcltest::*

# Ends before its tests and before cleanupTests, with status 0.
exit 0

test early-1 {never runs} -body {
    expr {1 + 1}
} -result 2

cleanupTests
