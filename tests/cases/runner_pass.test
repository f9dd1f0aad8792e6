package require tcltest
namespace import -force tcltest::*

test runner-pass-1 {a test that passes} {
    expr {1 + 1}
} 2

test runner-pass-2 {a listed miss that passes} {
    string length abc
} 3

cleanupTests
