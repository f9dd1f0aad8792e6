# A deliberate test bug: the file stops with an error after its test.
# tests/runner.test copies it into a scratch folder of test files.
package require tcltest
namespace import -force tcltest::*

test runner-stops-1 {runs before the error} {
    expr {5 + 5}
} 10

error "runner_stops.test stops here"

cleanupTests
