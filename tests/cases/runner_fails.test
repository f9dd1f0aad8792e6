package require tcltest
namespace import -force tcltest::*

test runner-fails-1 {a test that fails} {
    expr {1 + 1}
} 3

cleanupTests
