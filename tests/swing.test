# Swing search tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 ""
source [file join $root tools swing.tcl]
set cases [file join $root tests cases]

# THD that grows by 2 dB per dB of amplitude, -80 dBc at 400 mVpp
proc smooth {amplitude} {
    expr {-80 + 40 * log10($amplitude / 400.0)}
}

# THD that steps from -70 to -40 dBc above 915 mVpp
proc cliff {amplitude} {
    expr {$amplitude > 915 ? -40.0 : -70.0 + 0.01 * ($amplitude - 400)}
}

# THD that dips back under the limit above its first crossing
proc dip {amplitude} {
    expr {$amplitude == 450 ? -50.0 : -60.0}
}

proc garbled {amplitude} {
    return "n/a"
}

# Record every amplitude asked for
proc counted {amplitude} {
    lappend ::asked $amplitude
    smooth $amplitude
}

test search-smooth {a smooth rise crosses -55 dBc between 1680 and 1690 mVpp} -body {
    set result [swing::search smooth 400 50 10 2400 -55.0]
    list [dict get $result largest] [dict get $result failing] [dict get $result coarse] [swing::edge $result 6.0]
} -result {1680 1690 {1650 1700} smooth}

test search-cliff {a step in THD is caught to 10 mVpp and called a jump} -body {
    set result [swing::search cliff 400 50 10 2400 -55.0]
    list [dict get $result largest] [dict get $result failing] [swing::edge $result 6.0]
} -result {910 920 jump}

test search-grid {every amplitude asked for lies on the 10 mVpp grid, and none twice} -body {
    set ::asked {}
    swing::search counted 400 50 10 2400 -55.0
    list [llength $::asked] [llength [lsort -unique $::asked]] [lsearch -all -inline -not \
        [lmap amplitude $::asked {expr {$amplitude % 10}}] 0] [lrange $::asked end-1 end]
} -result {29 29 {} {1680 1690}}

test search-first {the first crossing ends the search, even where THD dips back below the limit} -body {
    set result [swing::search dip 400 50 10 2400 -55.0]
    list [dict get $result largest] [dict get $result failing]
} -result {440 450}

test search-ceiling {a run that never crosses stops at the ceiling} -body {
    set result [swing::search smooth 400 50 10 600 -55.0]
    list [dict get $result largest] [dict get $result failing] [swing::edge $result 6.0]
} -result {600 {} none}

test search-start {THD already over the limit at the start fails} -body {
    swing::search smooth 400 50 10 2400 -90.0
} -returnCodes error -match glob -result {*above the limit*}

test search-garbled {a THD that is not a number fails} -body {
    swing::search garbled 400 50 10 2400 -55.0
} -returnCodes error -match glob -result {*not a number*}

test search-arguments {a fractional start or a resolution coarser than the step fails} -body {
    list [catch {swing::search smooth 400.5 50 10 2400 -55.0} first] [string match *whole* $first] \
        [catch {swing::search smooth 400 10 50 2400 -55.0} second] [string match *exceed* $second]
} -result {1 1 1 1}

test growth-known {doubling the amplitude with 12 dB more THD grows 2 dB per dB} -body {
    set rows [swing::growth {800 -68.0 400 -80.0}]
    list [llength $rows] [lrange [lindex $rows 0] 0 1] [format %.3f [lindex $rows 0 2]]
} -result {1 {400 800} 1.993}

test growth-sign {THD that falls gives a negative growth} -body {
    format %.3f [lindex [swing::growth {400 -60.0 800 -66.0}] 0 2]
} -result -0.997

test range-known {400 mVpp against 100 uV is 63.01 dB} -body {
    list [format %.3f [swing::range 400 100]] [format %.3f [swing::range 800 100]] [format %.3f [swing::range 400 95.033]]
} -result {63.010 69.031 63.453}

test range-garbled {a garbled or zero input fails} -body {
    list [catch {swing::range 400 0} first] [string match *positive* $first] \
        [catch {swing::range abc 100} second] [string match *positive* $second]
} -result {1 1 1 1}

test noise-corner {the noise row of each corner, not the stretch row or a sample} -body {
    set path [file join $cases swing_values.csv]
    list [swing::noise $path tt] [swing::noise $path ff]
} -result {95.033 118.02}

test noise-absent {a corner without a noise row fails} -body {
    swing::noise [file join $cases swing_values.csv] ss
} -returnCodes error -match glob -result {*0 noise rows at ss*}

test noise-twice {two noise rows at one corner fail} -body {
    swing::noise [file join $cases swing_values_twice.csv] tt
} -returnCodes error -match glob -result {*2 noise rows at tt*}

test noise-garbled {a garbled noise figure fails} -body {
    swing::noise [file join $cases swing_values_garbled.csv] tt
} -returnCodes error -match glob -result {*line 2*not a positive number*}

test noise-unit {a noise figure in another unit fails} -body {
    swing::noise [file join $cases swing_values_unit.csv] tt
} -returnCodes error -match glob -result {*not a positive number of uV*}

test noise-header {a file without the signoff header fails} -body {
    swing::noise [file join $cases swing_values_header.csv] tt
} -returnCodes error -match glob -result {*header*}

test noise-missing {a missing file fails} -body {
    swing::noise [file join $cases no_such_values.csv] tt
} -returnCodes error -match glob -result {*missing*}

test least-order {the least swing is found in either order} -body {
    list [swing::least {tt 1200 ff 900}] [swing::least {ff 900 tt 1200}] [swing::least {tt 900 ff 1200}]
} -result {{ff 900} {ff 900} {tt 900}}

test least-garbled {a garbled or empty set fails} -body {
    list [catch {swing::least {tt 1200 ff x}} first] [string match *number* $first] \
        [catch {swing::least {}} second] [string match {*no corner*} $second]
} -result {1 1 1 1}

test tightest-order {the node nearest a rail is found in either order} -body {
    list [swing::tightest {outp {0.9 1.5 0.9} lpo {0.15 0.8 0.15}}] \
        [swing::tightest {lpo {0.15 0.8 0.15} outp {0.9 1.5 0.9}}] \
        [swing::tightest {upo {1.6 3.2 0.1} lpo {0.15 0.8 0.15}}]
} -result {{lpo 0.15} {lpo 0.15} {upo 0.1}}

test tightest-garbled {a garbled room or no node fails} -body {
    list [catch {swing::tightest {outp {0.9 1.5 x}}} first] [string match *number* $first] \
        [catch {swing::tightest {}} second] [string match {*no node*} $second]
} -result {1 1 1 1}

test harshest-known {harmonic voltage is the peak times the THD, so a quiet virtual ground loses} -body {
    set pairs {x1 {0.0001 -30.0} out {0.5 -60.0} gate {0.8 -50.0}}
    lassign [swing::harshest $pairs] pair harmonic
    list $pair [format %.3f $harmonic] [lindex [swing::harshest {out {0.5 -60.0} gate {0.8 -70.0}}] 0] \
        [lindex [swing::harshest {gate {0.8 -70.0} out {0.5 -60.0}}] 0]
} -result {gate 2.530 out out}

test harshest-garbled {a garbled pair or no pair fails} -body {
    list [catch {swing::harshest {out {0.5 n/a}}} first] [string match *numbers* $first] \
        [catch {swing::harshest {}} second] [string match {*no pair*} $second]
} -result {1 1 1 1}

test extremes-span {lowest and highest over the last span only} -body {
    set found [swing::extremes [file join $cases swing_nodes.txt] 1.2e-4]
    list [dict keys $found] [dict get $found z1p] [dict get $found outp]
} -result {{z1p outp} {0.9 1.3} {1.7 2.5}}

test extremes-missing {a missing transient fails} -body {
    swing::extremes [file join $cases no_such_nodes.txt] 1.0e-4
} -returnCodes error -match glob -result {*missing*}

cleanupTests
