# Planted case for tests/all.tcl: one pass, one listed miss, one unlisted failure.
package require tcltest
namespace import ::tcltest::*
test good "passes" -body { expr {1+1} } -result 2
test known "fails, and is listed in misses" -body { expr {1+1} } -result 3
test fresh "fails, and is not listed" -body { expr {2+2} } -result 5
cleanupTests
