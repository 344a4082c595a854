# Cases for the tests of tests/all.tcl: one passing and one failing test.
package require tcltest 2.5
namespace import ::tcltest::*
test good-1 {passes} {expr {1 + 1}} 2
test bad-1 {fails} {expr {1 + 1}} 3
cleanupTests
