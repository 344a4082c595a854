# A test file that ends with an error before tcltest's summary.
package require tcltest 2.5
namespace import ::tcltest::*
test good-2 {passes} {expr {1 + 1}} 2
error "this file crashes on purpose"
