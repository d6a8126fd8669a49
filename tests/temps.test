# Run conditions and the f0 temperature ends of the ac bench

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set argv0 ""
source [file join $root tools bench.tcl]

proc header {name} {
    global cases
    dict create header [file join $cases header_$name.spice]
}

# Conditions read from a header
test conditions-1.1 {temperature and supply of a fast cold header} -body {
    bench::conditions [header cold]
} -result {-40 3.6}

test conditions-1.2 {only 27 C at 3.3 V is the search's own state} -body {
    list [bench::atSearch [header search]] [bench::atSearch [header cold]] [bench::atSearch [header low]]
} -result {1 0 0}

test conditions-2.1 {a header without .temp fails} -body {
    bench::conditions [header notemp]
} -returnCodes error -match glob -result {*sets no .temp or no vdd}

test conditions-2.2 {a temperature that is not a number fails} -body {
    bench::conditions [header garbled]
} -returnCodes error -match glob -result {*sets no .temp or no vdd}

test conditions-2.3 {a missing header fails} -body {
    bench::conditions [dict create header [file join $cases header_none.spice]]
} -returnCodes error -match glob -result {couldn't open*}

# Temperature ends
test temps-1.1 {f0 of both ends in kHz, Va moving 5.5 mV cold and -45 mV hot} -body {
    bench::temps {va_27 2.48458 va_cold 2.49004 va_hot 2.43917 f0_cold 1.005710e+05 f0_hot 9.801146e+04}
} -output {*} -match glob -result {f0_cold_khz 100.5710 f0_hot_khz 98.0115}

test temps-1.2 {the cold end is cold and the hot end hot, not swapped} -body {
    bench::temps {va_27 2.48458 va_cold 2.49004 va_hot 2.43917 f0_cold 9.0e+04 f0_hot 1.1e+05}
} -output {*} -match glob -result {f0_cold_khz 90.0000 f0_hot_khz 110.0000}

test temps-1.3 {the lines an ac run prints, read as the bench reads them} -body {
    set fh [open [file join $cases temps_ac_log.txt]]
    set values [simlib::values [read $fh]]
    close $fh
    bench::temps $values
} -output "temps: Va moves +5.46 mV at the cold end\ntemps: Va moves -45.41 mV at the hot end\n" -result {f0_cold_khz 100.5710 f0_hot_khz 98.0115}

test temps-2.1 {Va still at 0.4 mV cold fails} -body {
    bench::temps {va_27 2.48458 va_cold 2.48498 va_hot 2.43917 f0_cold 1.0e+05 f0_hot 9.8e+04}
} -output {*} -match glob -returnCodes error -result {Va moved 0.400 mV at the cold end*}

test temps-2.2 {Va still at -0.5 mV hot fails, the cold end moving} -body {
    bench::temps {va_27 2.48458 va_cold 2.49004 va_hot 2.48408 f0_cold 1.0e+05 f0_hot 9.8e+04}
} -output {*} -match glob -returnCodes error -result {Va moved -0.500 mV at the hot end*}

test temps-2.3 {a run that printed no hot f0 fails} -body {
    bench::temps {va_27 2.48458 va_cold 2.49004 va_hot 2.43917 f0_cold 1.0e+05}
} -output {*} -match glob -returnCodes error -result {the ac run printed no f0_hot}

test temps-2.4 {a run that printed no cold Va fails} -body {
    bench::temps {va_27 2.48458 va_hot 2.43917 f0_cold 1.0e+05 f0_hot 9.8e+04}
} -returnCodes error -result {the ac run printed no va_cold}

cleanupTests
