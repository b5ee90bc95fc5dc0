# Planted case for tests/all.tcl: two tests that pass.
package require tcltest
namespace import ::tcltest::*
test one "passes" -body { expr {1+1} } -result 2
test two "passes" -body { string length ab } -result 2
cleanupTests
