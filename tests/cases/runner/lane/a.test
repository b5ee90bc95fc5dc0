# Planted case for tests/all.tcl: a test that passes, beside the files that call signoff.
package require tcltest
namespace import ::tcltest::*
test a-one "passes" -body { expr {1+1} } -result 2
cleanupTests
