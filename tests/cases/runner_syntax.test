# A deliberate test bug: the body of runner-syntax-2 lacks its closing
# brace, so the file stops sourcing there. tests/runner.test copies this
# file into a scratch folder of test files.
package require tcltest
namespace import -force tcltest::*

test runner-syntax-1 {runs before the open brace} {
    expr {2 + 2}
} 4

test runner-syntax-2 {never runs} {
    expr {3 + 3}
6

cleanupTests
