# Loop break and margin tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools loops.tcl]

set pi [expr {acos(-1)}]
set scratch [file join $root build tcl loops]
file mkdir $scratch

# Check a figure against its expected value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected within $tolerance"
}

# Rows of a return ratio A / product of (1 + j f/p), 20 points a decade from 10 Hz to 100 MHz
proc poles {gain poles {sign 1}} {
    set rows {}
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {10 * pow(10, $i / 20.0)}]
        set re [expr {$sign * $gain}]
        set im 0.0
        foreach p $poles {
            # divide by 1 + j f/p
            set x [expr {$f / $p}]
            set d [expr {1 + $x * $x}]
            lassign [list [expr {($re + $im * $x) / $d}] [expr {($im - $re * $x) / $d}]] re im
        }
        lappend rows [list $f $re $im]
    }
    return $rows
}

# Rows from magnitudes and phases in degrees at 10 Hz, 100 Hz, ...
proc polar {pairs} {
    global pi
    set rows {}
    set f 10.0
    foreach {magnitude phase} $pairs {
        lappend rows [list $f [expr {$magnitude * cos($phase * $pi / 180)}] [expr {$magnitude * sin($phase * $pi / 180)}]]
        set f [expr {$f * 10}]
    }
    return $rows
}

# Exact crossover and margin of a two-pole loop
proc twoPole {gain p1 p2} {
    global pi
    set low 1.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    list $f [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / $pi}]
}

# Write lines to a scratch file and return its path
proc scratchFile {name lines} {
    global scratch
    set path [file join $scratch $name]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Step response of a second-order loop with damping zeta, scaled by size, after at
proc stepRows {zeta size at stop} {
    set wn [expr {2 * acos(-1) * 1e6}]
    set wd [expr {$wn * sqrt(1 - $zeta * $zeta)}]
    set rows {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + 5e-9}]} {
        set y 0.0
        if {$t >= $at} {
            set u [expr {$t - $at}]
            set y [expr {1 - exp(-$zeta * $wn * $u) * (cos($wd * $u) + $zeta / sqrt(1 - $zeta * $zeta) * sin($wd * $u))}]
        }
        lappend rows [format "%.6e %.9e" $t [expr {1.2 + $size * $y}]]
    }
    return $rows
}

# Phase margin
test loops-1.1 {two-pole loop: margin and crossover} -body {
    lassign [twoPole 1000 1e3 2e6] fc pm
    set found [loops::margins [poles 1000 {1e3 2e6}]]
    list [near [dict get $found pm_deg] $pm 0.3] [near [expr {[dict get $found fc_hz] / $fc}] 1 0.01]
} -result {ok ok}

test loops-1.2 {a second pole nearer the crossover lowers the margin} -body {
    lassign [twoPole 1000 1e3 0.5e6] fc pm
    near [dict get [loops::margins [poles 1000 {1e3 0.5e6}]] pm_deg] $pm 0.3
} -result ok

test loops-1.3 {a two-pole loop never reaches -180 degrees, so it has no gain margin} -body {
    dict exists [loops::margins [poles 1000 {1e3 2e6}]] gm_db
} -result 0

test loops-1.4 {three equal poles: -180 degrees at tan(60) times the pole, where the gain is A/8} -body {
    near [dict get [loops::margins [poles 4 {1e5 1e5 1e5}]] gm_db] [expr {20 * log10(8 / 4.0)}] 0.05
} -result ok

test loops-1.5 {the phase at the lowest frequency is returned} -body {
    near [dict get [loops::margins [poles 1000 {1e3 2e6}]] start_deg] [expr {-atan(0.01) * 180 / $pi}] 0.01
} -result ok

# Worst of several crossings, in both orders
test loops-2.1 {least margin over three crossings, the least second} -body {
    set found [loops::margins [polar {20 0 10 -120 0.5 -120 0.5 -150 2 -150 2 -100 0.1 -100}]]
    list [near [dict get $found pm_deg] 30 1e-9] [expr {[dict get $found fc_hz] > 1e4 && [dict get $found fc_hz] < 1e5}]
} -result {ok 1}

test loops-2.2 {least margin over three crossings, the least first} -body {
    set found [loops::margins [polar {20 0 10 -150 0.5 -150 0.5 -120 2 -120 2 -100 0.1 -100}]]
    list [near [dict get $found pm_deg] 30 1e-9] [expr {[dict get $found fc_hz] > 100 && [dict get $found fc_hz] < 1e3}]
} -result {ok 1}

# Loops the margin can't judge
test loops-3.1 {positive feedback at the lowest frequency} -body {
    loops::margins [poles 1000 {1e3 2e6} -1]
} -returnCodes error -match glob -result {the return ratio starts at 179.4 degrees at 10.0 Hz*no margin}

test loops-3.2 {positive feedback carries its own error code} -body {
    catch {loops::margins [poles 1000 {1e3 2e6} -1]} message how
    dict get $how -errorcode
} -result {LOOPS POSITIVE}

test loops-3.3 {a gain under one everywhere has no crossover} -body {
    loops::margins [poles 0.5 {1e3}]
} -returnCodes error -match glob -result {*under one at 10*no crossover}

test loops-3.4 {a gain still over one at the top of the sweep} -body {
    loops::margins [poles 1e9 {1e3}]
} -returnCodes error -match glob -result {*still over one at*}

test loops-3.5 {a zero return ratio} -body {
    loops::margins {{10 1000 0} {100 0 0} {1000 0.1 0}}
} -returnCodes error -match glob -result {*zero at 100 Hz}

# Reading the return ratio
test loops-4.1 {rows from a wrdata file} -body {
    set path [scratchFile ratio.dat {" 1.0e+01  1.0e+02 -1.0e+00 " " 1.0e+02  5.0e+01 -2.0e+01 "}]
    loops::response $path
} -result {{1.0e+01 1.0e+02 -1.0e+00} {1.0e+02 5.0e+01 -2.0e+01}}

test loops-4.2 {a garbled number} -body {
    loops::response [scratchFile garbled.dat {"10 100 -1" "100 5o -20"}]
} -returnCodes error -match glob -result {*line 2 has '5o', not a number}

test loops-4.3 {frequencies that fall} -body {
    loops::response [scratchFile falling.dat {"100 100 -1" "10 50 -20"}]
} -returnCodes error -match glob -result {*must be positive and rise*}

test loops-4.4 {a row of two columns} -body {
    loops::response [scratchFile columns.dat {"10 100 -1" "100 50"}]
} -returnCodes error -match glob -result {*line 2 does not hold frequency, real and imaginary part}

test loops-4.5 {a missing file} -body {
    loops::response [file join $scratch none.dat]
} -returnCodes error -match glob -result {return ratio * is missing or unreadable}

test loops-4.6 {a single frequency} -body {
    loops::response [scratchFile single.dat {"10 100 -1"}]
} -returnCodes error -match glob -result {*fewer than two frequencies}

# Step overshoot
test loops-5.1 {second-order step at a damping of 0.5 overshoots 16.3 %} -body {
    lassign [loops::overshoot [scratchFile step.dat [stepRows 0.5 1e-3 0.5e-6 10.5e-6]] 0.5e-6] percent change
    list [near $percent [expr {100 * exp(-$pi * 0.5 / sqrt(0.75))}] 0.05] [near $change 1e-3 1e-7]
} -result {ok ok}

test loops-5.2 {a falling step overshoots alike and keeps its sign} -body {
    lassign [loops::overshoot [scratchFile fall.dat [stepRows 0.5 -1e-3 0.5e-6 10.5e-6]] 0.5e-6] percent change
    list [near $percent [expr {100 * exp(-$pi * 0.5 / sqrt(0.75))}] 0.05] [near $change -1e-3 1e-7]
} -result {ok ok}

test loops-5.3 {a damping of 0.25 overshoots 44.4 %} -body {
    near [lindex [loops::overshoot [scratchFile ring.dat [stepRows 0.25 1e-3 0.5e-6 20.5e-6]] 0.5e-6] 0] \
        [expr {100 * exp(-$pi * 0.25 / sqrt(1 - 0.0625))}] 0.05
} -result ok

test loops-5.4 {a response that does not move} -body {
    loops::overshoot [scratchFile flat.dat {"0 1.2" "1e-6 1.2" "2e-6 1.2"}] 0.5e-6
} -returnCodes error -match glob -result {*does not move after the step*}

test loops-5.5 {a run that ends before the step} -body {
    loops::overshoot [scratchFile short.dat {"0 1.2" "1e-7 1.2"}] 0.5e-6
} -returnCodes error -match glob -result {*does not span the step*}

test loops-5.6 {time that goes back} -body {
    loops::overshoot [scratchFile back.dat {"0 1.2" "2e-6 1.2" "1e-6 1.3"}] 0.5e-6
} -returnCodes error -match glob -result {*line 3 goes back in time}

test loops-5.7 {a garbled value} -body {
    loops::overshoot [scratchFile garbled_step.dat {"0 1.2" "1e-6 1.2x"}] 0.5e-6
} -returnCodes error -match glob -result {*line 2 does not hold a time and a value}

# End state of the power-up
test loops-6.1 {the last point's node voltages, device nodes and currents left out} -body {
    loops::endstate [file join $cases loops_end.txt]
} -result {xdut.va 2.4831 xdut.xcore1.xdcvc1_s 1.7000}

test loops-6.2 {a point count that does not fit the values} -body {
    loops::endstate [file join $cases loops_end_count.txt]
} -returnCodes error -match glob -result {*for 5 variables at 3 points}

test loops-6.3 {a garbled value} -body {
    loops::endstate [file join $cases loops_end_garbled.txt]
} -returnCodes error -match glob -result {*garbled value '1.7e+0x'*}

test loops-6.4 {a garbled variable line} -body {
    loops::endstate [file join $cases loops_end_names.txt]
} -returnCodes error -match glob -result {*garbled variable line*}

test loops-6.5 {a file that is no raw file} -body {
    loops::endstate [file join $cases loops_op.txt]
} -returnCodes error -match glob -result {*is not an ASCII raw file}

test loops-6.6 {an empty file} -body {
    loops::endstate [scratchFile empty.raw {}]
} -returnCodes error -match glob -result {*is not an ASCII raw file}

test loops-6.7 {node voltages become .nodeset lines} -body {
    set path [file join $scratch end.inc]
    loops::nodesets {xdut.va 2.4831 outp 1.2} $path loops_end.txt
    lrange [split [wrdata::filled $path nodesets] \n] 1 2
} -result {{.nodeset v(xdut.va)=2.4831} {.nodeset v(outp)=1.2}}

test loops-6.8 {a node name a .nodeset can't take} -body {
    loops::nodesets {xdut.va 2.4831 n.xdut.xm1#dbody 0.5} [file join $scratch bad.inc] loops_end.txt
} -returnCodes error -result {node 'n.xdut.xm1#dbody' can't take a .nodeset}

# Operating point against the end state
test loops-7.1 {largest difference and its node} -body {
    lassign [loops::drift {xdut.va 2.4831 xdut.xcore1.xdcvc1_s 1.7000} [file join $cases loops_op.txt]] worst node
    list [near $worst 0.0031 1e-9] $node
} -result {ok xdut.va}

test loops-7.2 {largest difference and its node, the other order} -body {
    lassign [loops::drift {xdut.xcore1.xdcvc1_s 1.7000 xdut.va 2.4831} [file join $cases loops_op.txt]] worst node
    list [near $worst 0.0031 1e-9] $node
} -result {ok xdut.va}

test loops-7.3 {the larger difference on the other node} -body {
    lassign [loops::drift {xdut.va 2.4801 xdut.xcore1.xdcvc1_s 1.7000} [file join $cases loops_op.txt]] worst node
    list [near $worst 0.003 1e-9] $node
} -result {ok xdut.xcore1.xdcvc1_s}

test loops-7.4 {a node the operating point lacks} -body {
    loops::drift {xdut.va 2.48 xdut.xcore1.xdcvc1_s 1.7} [file join $cases loops_op_short.txt]
} -returnCodes error -match glob -result {*has no node xdut.xcore1.xdcvc1_s}

test loops-7.5 {a garbled operating point} -body {
    loops::drift {xdut.va 2.48} [file join $cases loops_op_garbled.txt]
} -returnCodes error -match glob -result {*not 'name = number'*}

# Loop breaks in a netlist
proc cells {} {
    global cases
    wrdata::filled [file join $cases loops_cells.spice] cells
}

test loops-8.1 {every gate on the node moves to the break, the drain stays} -body {
    set text [loops::cut [cells] amp s]
    regexp -all -inline -line {^X\S+ \S+ \S+ \S+} $text
} -result {{XM1 d s_loop out} {XM2 vdd s_loop u} {XM3 s in vss} {XC1 s vss cap_cmim} {XM1 a s b}}

test loops-8.2 {the series source faces the gates and the shunt source feeds the driver} -body {
    regexp -all -inline -line {^[VI]loop .*$} [loops::cut [cells] amp s " pwl(0 0 1e-6 0 1.001e-6 {loop_step})"]
} -result {{Vloop s_loop s dc 0 ac 0 pwl(0 0 1e-6 0 1.001e-6 {loop_step})} {Iloop 0 s dc 0 ac 0}}

test loops-8.3 {a node that is no gate} -body {
    loops::cut [cells] amp float
} -returnCodes error -result {no MOS of amp has its gate on float}

test loops-8.4 {a cell that is missing} -body {
    loops::cut [cells] refbuf out
} -returnCodes error -result {the netlist defines refbuf 0 times, not once}

test loops-8.5 {a cell defined twice} -body {
    loops::cut "[cells]\n[cells]" amp s
} -returnCodes error -result {the netlist defines amp 2 times, not once}

test loops-8.6 {a continued line} -body {
    loops::cut [string map {"w=2u l=1u ; gate on s" "w=2u\n+ l=1u"} [cells]] amp s
} -returnCodes error -match glob -result {line * continues a line in amp*}

test loops-8.7 {a cell that already has the break's node} -body {
    loops::cut [loops::cut [cells] amp s] amp s
} -returnCodes error -result {amp already has a node s_loop}

test loops-8.8 {floating nets: reached only by a capacitor and a teraohm} -body {
    loops::floating [cells] amp
} -result float

test loops-8.9 {DCVC1 inside an extracted core1} -body {
    lrange [loops::places ".subckt core1 a b\nX1 a b c vss sg13_hv_nmos w=1u l=1u\n.ends core1"] 0 4
} -result {xcm1 core1 xdcvc1_s xdut.xcore1 xdut.xcore1.xdcvc1_s}

test loops-8.10 {DCVC1 inside a schematic core1} -body {
    lrange [loops::places ".subckt core1 a b\nXdcvc1 a b vdd vss dcvc xs=2.4\n.ends core1"] 0 4
} -result {xcm1 dcvc s xdut.xcore1.xdcvc1 xdut.xcore1.xdcvc1.s}

cleanupTests
