# Operating-point hints for the first seed

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set argv0 ""
source [file join $root tools hints.tcl]

proc case {name} {
    global cases
    file join $cases $name
}

# Hand-written hints
test named-1.1 {every node of a hand-written file, several to a line} -body {
    hints::named [case hints_hand.inc]
} -result {outp outn xdut.vdda}

test named-2.1 {a file that sets no node fails} -body {
    hints::named [case empty.txt]
} -returnCodes error -match glob -result {*sets no node}

# Merge
test merge-1.1 {the first operating point wins, the second adds only its own nodes} -body {
    hints::merge [list [case hints_extracted.txt] [case hints_schematic.txt]] {}
} -output {*} -match glob -result {{.nodeset v(xdut.va)=2.4846000000e+00} {.nodeset v(xdut.xdcvc1.s)=1.1000000000e+00} {.nodeset v(outp)=1.2000000000e+00} {.nodeset v(xdut.xdcvc1.xmda.g)=0.9000000000e+00}}

test merge-1.2 {in the other order the schematic values win} -body {
    hints::merge [list [case hints_schematic.txt] [case hints_extracted.txt]] {}
} -output {*} -match glob -result {{.nodeset v(xdut.va)=2.5000000000e+00} {.nodeset v(xdut.xdcvc1.s)=1.3000000000e+00} {.nodeset v(xdut.xdcvc1.xmda.g)=0.9000000000e+00} {.nodeset v(outp)=1.1000000000e+00}}

test merge-1.3 {nodes of the hand-written file, trim bits, branches and internal nodes are left out} -body {
    hints::merge [list [case hints_extracted.txt]] {outp xdut.va}
} -output "hints: 1 nodes from [case hints_extracted.txt]\n" -result {{.nodeset v(xdut.xdcvc1.s)=1.1000000000e+00}}

test merge-2.1 {a garbled operating point fails} -body {
    hints::merge [list [case hints_garbled.txt]] {}
} -returnCodes error -match glob -result {*not 'name = value'*}

test merge-2.2 {a missing operating point fails} -body {
    hints::merge [list [case hints_none.txt]] {}
} -returnCodes error -match glob -result {*hints_none.txt*}

test main-2.1 {too few arguments fail} -body {
    hints::main [list out.inc]
} -returnCodes error -match glob -result {usage:*}

cleanupTests
