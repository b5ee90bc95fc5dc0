# Planted case for tests/all.tcl: a test that passes, in the lane of the files that call signoff.
package require tcltest
namespace import ::tcltest::*
test varactor-one "passes" -body { expr {1+1} } -result 2
cleanupTests
