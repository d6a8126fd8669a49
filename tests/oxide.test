# Gate oxide voltage tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set argv0 ""
source [file join $root tools oxide.tcl]

set tclsh [info nameofexecutable]
set script [file join $root tools oxide.tcl]
set listing [file join $cases oxide_listing.txt]
set op [file join $cases oxide_op.txt]
set flip [file join $cases oxide_op_flip.txt]
set tran [file join $cases oxide_tran.txt]

# Worst entry of one figure as {volts device terminal gate other} rounded to 0.1 mV
proc worst {raws where} {
    global listing
    set ranked [dict get [oxide::evaluate [oxide::devices $listing] $raws [list fig $where]] fig]
    lassign [lindex $ranked 0] volts device terminal vg vother gatenode othernode time
    list [format %.4f $volts] $device $terminal [format %+.4f [expr {$vg - $vother}]] $gatenode $othernode \
        [expr {$time eq "" ? "" : [format %g $time]}]
}

proc command {args} {
    global tclsh script
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    list $status $output
}

# Listing
test oxide-1.1 {every kit MOS kept with drain, gate and source in order, resistors and sources left out} -body {
    oxide::devices $listing
} -result {xdut.xm1 {sg13_hv_nmos nd ng ns} xdut.xsub.xm2 {sg13_hv_pmos 0 ng2 vdd} xm3 {sg13_lv_nmos nd3 ng3 0} xdut.xm4 {sg13_lv_pmos vdd ng4 nd4}}

test oxide-1.2 {missing listing} -body {
    oxide::devices [file join $cases no_such_listing.txt]
} -returnCodes error -match glob -result {listing * is missing or unreadable}

test oxide-1.3 {empty listing} -body {
    oxide::devices [file join $cases oxide_empty.txt]
} -returnCodes error -match glob -result {listing * is empty}

test oxide-1.4 {a listing without a kit MOS fails rather than give 0} -body {
    oxide::devices [file join $cases oxide_listing_none.txt]
} -returnCodes error -match glob -result {*holds no MOS of the kit*}

test oxide-1.5 {a card cut before its model fails} -body {
    oxide::devices [file join $cases oxide_listing_cut.txt]
} -returnCodes error -match glob -result {*cuts the card of xdut.xm1 short*}

test oxide-1.6 {a kit device name on a foreign model fails} -body {
    oxide::devices [file join $cases oxide_listing_model.txt]
} -returnCodes error -match glob -result {*gives xesd (sg13_lv_pmos) the model 'xesd:nmoscl_psp'}

test oxide-1.7 {a device listed twice fails} -body {
    oxide::devices [file join $cases oxide_listing_twice.txt]
} -returnCodes error -match glob -result {*lists xdut.xm1 twice}

# Known answers
test oxide-2.1 {gate 0.4 V under a 3.2 V drain gives Vgd of -2.8 V on the right device} -body {
    worst [list $op] end
} -result {2.8000 xdut.xm1 drain -2.8000 ng nd {}}

test oxide-2.2 {every device ranked, ground taken as 0 V} -body {
    set ranked [dict get [oxide::evaluate [oxide::devices $listing] [list $op] {fig end}] fig]
    lmap entry $ranked {list [lindex $entry 1] [format %.4f [lindex $entry 0]] [lindex $entry 2]}
} -result {{xdut.xm1 2.8000 drain} {xdut.xsub.xm2 2.3000 source} {xdut.xm4 1.3000 drain} {xm3 1.2000 source}}

test oxide-2.3 {a larger value on the device listed later wins} -body {
    worst [list $flip] end
} -result {3.1000 xdut.xsub.xm2 source -3.1000 ng2 vdd {}}

test oxide-2.4 {the worst of two raw files, in both orders} -body {
    list [worst [list $op $flip] end] [worst [list $flip $op] end]
} -result {{3.1000 xdut.xsub.xm2 source -3.1000 ng2 vdd {}} {3.1000 xdut.xsub.xm2 source -3.1000 ng2 vdd {}}}

# Time points
test oxide-3.1 {the last point of a transient} -body {
    worst [list $tran] end
} -result {2.5000 xdut.xm1 drain -2.5000 ng nd 0.002}

test oxide-3.2 {the largest over time, a peak between smaller points} -body {
    worst [list $tran] all
} -result {3.1000 xdut.xm1 drain -3.1000 ng nd 0.001}

test oxide-3.3 {the point at a given time} -body {
    list [worst [list $tran] 1e-3] [worst [list $tran] [oxide::seconds 1.0005m]] [worst [list $tran] 0]
} -result {{3.1000 xdut.xm1 drain -3.1000 ng nd 0.001} {3.1000 xdut.xm1 drain -3.1000 ng nd 0.001} {2.8000 xdut.xm1 drain -2.8000 ng nd 0}}

test oxide-3.4 {a time between points fails} -body {
    worst [list $tran] 0.5e-3
} -returnCodes error -match glob -result {*no point within 0.1 % of 0.0005 s (the nearest before it is at 0 s)}

test oxide-3.5 {a time on an operating point fails} -body {
    worst [list $op] 1e-3
} -returnCodes error -match glob -result {*has no time axis*}

test oxide-3.6 {times with SPICE suffixes} -body {
    lmap word {3m 300u 2.5e-3 10n 1} {format %g [oxide::seconds $word]}
} -result {0.003 0.0003 0.0025 1e-08 1}

test oxide-3.7 {a garbled time fails} -body {
    oxide::figures {oxide_v=3ms}
} -returnCodes error -match glob -result {'3ms' is not a time}

test oxide-3.8 {a garbled figure fails} -body {
    oxide::figures {oxide_v}
} -returnCodes error -match glob -result {'oxide_v' is not NAME=end*}

# Raw files that must fail
test oxide-4.1 {missing raw file} -body {
    worst [list [file join $cases no_such.raw]] end
} -returnCodes error -match glob -result {raw file * is missing}

test oxide-4.2 {empty raw file} -body {
    worst [list [file join $cases oxide_empty.txt]] end
} -returnCodes error -match glob -result {*is not an ASCII raw file}

test oxide-4.3 {a node voltage missing fails rather than count as 0 V} -body {
    worst [list [file join $cases oxide_op_missing.txt]] end
} -returnCodes error -match glob -result {*has no voltage of node ng4, the gate of xdut.xm4}

test oxide-4.4 {garbled value} -body {
    worst [list [file join $cases oxide_op_garbled.txt]] end
} -returnCodes error -match glob -result {*garbled value '3.2x' in point 0}

test oxide-4.5 {raw file cut inside a point} -body {
    worst [list [file join $cases oxide_tran_cut.txt]] end
} -returnCodes error -match glob -result {*ends inside point 1}

test oxide-4.6 {fewer points than the header says} -body {
    worst [list [file join $cases oxide_tran_count.txt]] end
} -returnCodes error -match glob -result {*holds 2 points against the 3 of its header}

test oxide-4.7 {complex data fails} -body {
    worst [list [file join $cases oxide_ac.txt]] end
} -returnCodes error -match glob -result {*holds complex data*}

test oxide-4.8 {a listing passed as the raw file fails} -body {
    worst [list $listing] end
} -returnCodes error -match glob -result {*is not an ASCII raw file}

# Command line
test oxide-5.1 {figures printed, the device on lines that are not figures} -body {
    lassign [command --listing $listing --raw $tran peak=all last=end] status output
    set figures [regexp -all -inline -line {^\s*\w+\s*=.*$} $output]
    list $status $figures [regexp -line {^peak worst xdut.xm1: Vgd -3.1000 V, gate ng at 0.2000 V, drain nd at 3.3000 V at 0.001 s in oxide_tran.txt$} $output]
} -result {0 {{peak = 3.1000} {last = 2.5000}} 1}

test oxide-5.2 {a failure exits non-zero and prints no figure} -body {
    lassign [command --listing [file join $cases oxide_listing_none.txt] --raw $op oxide_v=end] status output
    list $status [regexp -line {^\s*\w+\s*=} $output] [string match "oxide: *holds no MOS*" $output]
} -result {1 0 1}

test oxide-5.3 {a raw file is required} -body {
    lassign [command --listing $listing oxide_v=end] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {oxide: usage: oxide.tcl --listing FILE --raw FILE ?--raw FILE ...? NAME=end|all|TIME ...}}

cleanupTests
