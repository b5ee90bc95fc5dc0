# Planted case for tests/all.tcl: a file that skips a test.
package require tcltest
namespace import ::tcltest::*
test one "passes" -body { expr {1+1} } -result 2
test two "skipped" -constraints nothere -body { expr {1+1} } -result 2
cleanupTests
