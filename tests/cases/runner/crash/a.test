# Planted case for tests/all.tcl: a file that dies before its summary.
package require tcltest
namespace import ::tcltest::*
test one "passes" -body { expr {1+1} } -result 2
exit 3
