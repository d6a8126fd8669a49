# Tests of the netlist clean-up: one definition of each subcircuit

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools simlib.tcl]
set cases [file join $root tests cases]

proc case {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

proc names {text} {
    lmap line [split $text \n] {
        if {![regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} continue
        set name
    }
}

test netlist-1.1 {a later copy of a cell is dropped, whatever its case and spacing} -body {
    names [simlib::once [case cells_twice.spice]]
} -result {quad core1 bias}

test netlist-1.2 {the first copy and every other line are kept as written} -body {
    set text [simlib::once [case cells_twice.spice]]
    list [llength [split [string trim $text] \n]] [lindex [split $text \n] 0] \
        [regexp {XM1 ibias ibias vss vss} $text]
} -result {10 {* The cells of bench ac} 1}

test netlist-1.3 {a netlist with no copies comes back unchanged} -body {
    set text [case cells_twice.spice]
    set once [simlib::once $text]
    string equal $once [simlib::once $once]
} -result 1

test netlist-2.1 {two different definitions of one name} -body {
    simlib::once [case cells_differ.spice]
} -returnCodes error -result {subcircuit quad is defined twice, in different ways}

test netlist-2.2 {a .subckt with no .ends} -body {
    simlib::once [case cells_open.spice]
} -returnCodes error -result {.subckt quad has no .ends}

test netlist-2.3 {a .subckt opened inside another} -body {
    simlib::once [case cells_nested.spice]
} -returnCodes error -result {line 3 opens .subckt bias inside quad}

test netlist-2.4 {an .ends outside any .subckt} -body {
    simlib::once ".ends quad"
} -returnCodes error -result {line 1 has an .ends outside any .subckt}

cleanupTests
