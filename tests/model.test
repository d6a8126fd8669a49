# Model comparison tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 ""
source [file join $root tools model.tcl]
set cases [file join $root tests cases]

# Build a response on a log grid from a gain function
proc curve {gain} {
    set points {}
    foreach frequency {100 1000 10000 100000 300000} {
        lappend points $frequency [{*}$gain $frequency]
    }
    return $points
}
proc flat {frequency} { return 0.0 }
proc droop {frequency} { expr {$frequency > 50000 ? -0.3 : -0.1} }
proc peak {frequency} { expr {$frequency == 10000 ? 0.7 : 0.2} }

test difference-known {a known largest difference and where it sits} -body {
    set result [model::difference [curve peak] [curve flat]]
    list [format %.3f [dict get $result err_db]] [dict get $result at_hz]
} -result {0.700 10000}

test difference-both-orders {the worst is the same whichever curve comes first} -body {
    set one [model::difference [curve droop] [curve flat]]
    set two [model::difference [curve flat] [curve droop]]
    list [format %.3f [dict get $one err_db]] [dict get $one at_hz] [format %.3f [dict get $two err_db]] [dict get $two at_hz]
} -result {0.300 100000 0.300 100000}

test difference-sign {a model above and a model below count alike} -body {
    set low [model::difference {100 -0.4 1000 0.1} {100 0.0 1000 0.0}]
    set high [model::difference {100 0.1 1000 0.45} {100 0.0 1000 0.0}]
    list [format %.2f [dict get $low err_db]] [dict get $low at_hz] [format %.2f [dict get $high err_db]] [dict get $high at_hz]
} -result {0.40 100 0.45 1000}

test difference-grid {responses on different grids fail} -body {
    model::difference {100 0.0 1000 0.0} {100 0.0 2000 0.0}
} -returnCodes error -match glob -result {*differ in frequency*}

test difference-length {responses of different length fail} -body {
    model::difference {100 0.0 1000 0.0} {100 0.0}
} -returnCodes error -match glob -result {*points*}

test response-read {a wrdata response reads as frequency and gain} -body {
    model::response [file join $cases response_two.txt] "test response"
} -result {100.0 -0.01 300000.0 -16.4}

test response-missing {a missing response fails} -body {
    model::response [file join $cases no_such_response.txt] "test response"
} -returnCodes error -match glob -result {*missing*}

test response-garbled {a garbled line fails} -body {
    model::response [file join $cases response_garbled.txt] "test response"
} -returnCodes error -match glob -result {*garbled*}

test parameters-inductance {l_x carries what the 1 MHz Zx adds to the DC one} -body {
    set values [dict create alpha_p 0.99 alpha_n 0.98 p_i_mhz 5 beta_p 0.99 beta_n 0.99 p_v_p_mhz 20 p_v_n_mhz 22 \
        zx_ohm 30 zx_1meg_ohm 50 rz_p_mohm 30 rz_n_mohm 32 cpz_p_pf 12 cpz_n_pf 14 rout_ohm 10 rout_n_ohm 12]
    set found [model::parameters $values dcvc1]
    list [format %.4g [dict get $found l_x]] [format %.4g [dict get $found p_v]] [format %.4g [dict get $found c_pz]] [format %.4g [dict get $found r_z]]
} -result {6.366e-06 2.1e+07 1.3e-11 3.1e+07}

test parameters-missing {a figure the bench did not print fails} -body {
    model::parameters [dict create alpha_p 0.99] dcvc1
} -returnCodes error -match glob -result {*printed no number for alpha_n*}

cleanupTests
