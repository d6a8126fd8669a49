# Test case generator

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set scratch [file join $root build tcl cases]
set pi [expr {acos(-1)}]
set stamp "# Made by tests/cases/make_cases.tcl"

proc write {name lines {note ""}} {
    global here stamp
    set fh [open [file join $here $name] w]
    puts $fh "$stamp$note"
    foreach line $lines {
        puts $fh $line
    }
    close $fh
    puts "wrote $name ([llength $lines] lines)"
}

# Log-spaced frequencies, 20 a decade
proc frequencies {first decades} {
    set result {}
    for {set i 0} {$i <= 20 * $decades} {incr i} {
        lappend result [expr {$first * pow(10, $i / 20.0)}]
    }
    return $result
}

# Spectrum rows of a one-pole RC
proc onePole {v0 fc first decades} {
    set rows {}
    foreach f [frequencies $first $decades] {
        lappend rows [format " %.8e  %.8e " $f [expr {$v0 / sqrt(1 + ($f / $fc) ** 2)}]]
    }
    return $rows
}

# Non-uniform time steps, 0.5 to 1.5 of the mean in a golden-ratio pattern
proc timeSteps {stop mean} {
    set times {0.0}
    set k 0
    while {[lindex $times end] < $stop} {
        set fraction [expr {fmod(($k + 1) * 0.6180339887, 1.0)}]
        lappend times [expr {min($stop, [lindex $times end] + $mean * (0.5 + $fraction))}]
        incr k
    }
    return $times
}

# Harmonic sine at 10 kHz, sampled to stop
# a sin(wt + 30 deg) + b sin(2wt + 60 deg) + c sin(3wt), plus an offset. With
# bump set, the first period adds a 0.1 V bump that ends smoothly, which the
# analysis must skip.
proc toneRows {stop offset gain bump} {
    global pi
    set f 10e3
    set w [expr {2 * $pi * $f}]
    set rows {}
    foreach t [timeSteps $stop [expr {1 / $f / 400}]] {
        set out [expr {$offset + 0.2 * sin($w * $t + $pi / 6) + 0.004 * sin(2 * $w * $t + $pi / 3)
            + 0.0012 * sin(3 * $w * $t)}]
        if {$bump && $t < 1 / $f} {
            set out [expr {$out + 0.1 * sin($pi * $f * $t) ** 4}]
        }
        set row [format " %.8e  %.8e " $t $out]
        if {$gain ne ""} {
            append row [format " %.8e  %.8e " $t [expr {0.2 / $gain * sin($w * $t)}]]
        }
        lappend rows $row
    }
    return $rows
}

# Write the synthetic spectra
write noise_rc.txt [onePole [expr {sqrt(4 * 1.380649e-23 * 300.15 * 10e3)}] \
    [expr {1 / (2 * $pi * 10e3 * 40e-12)}] 10 6]
write noise_flat.txt [onePole 20e-9 Inf 10 5]
write noise_short.txt [onePole 20e-9 Inf 10 4.3]
write noise_decreasing.txt [list " 1.0e+01  2.0e-08" " 1.0e+02  2.0e-08" " 1.0e+02  2.0e-08" \
    " 1.0e+06  2.0e-08"]
write noise_negative.txt [list " 1.0e+01  2.0e-08" " 1.0e+03  -2.0e-08" " 1.0e+06  2.0e-08"]
write noise_garbled.txt [list " 1.0e+01  2.0e-08" " 1.0e+03  2.0e-08" " 1.0e+04  n/a" \
    " 1.0e+06  2.0e-08"]
write noise_three.txt [list " 1.0e+01  2.0e-08  0.0" " 1.0e+06  2.0e-08  0.0"]
write empty.txt {}

# Write the synthetic transients
write thd_tone.txt [toneRows 300e-6 0 "" 1]
write thd_offset.txt [toneRows 300e-6 1.2 "" 1]
write thd_gain.txt [toneRows 300e-6 0 4 1]
write thd_short.txt [toneRows 160e-6 0 "" 0]
write thd_dc.txt [list " 0.0  1.2" " 1.0e-04  1.2" " 2.0e-04  1.2" " 3.0e-04  1.2"]
write thd_zero.txt [list " 0.0  0.0" " 1.0e-04  0.0" " 2.0e-04  0.0" " 3.0e-04  0.0"]
write thd_garbled.txt [list " 0.0  0.0" " 1.0e-04  0.5" " 2.0e-04" " 3.0e-04  0.0"]
write thd_backwards.txt [list " 0.0  0.0" " 2.0e-04  0.5" " 1.0e-04  0.2" " 3.0e-04  0.0"]

# Run an RC deck in ngspice for the real wrdata layouts
# R1 and C1 give the 4kTR noise of a 10 kohm and 40 pF pole. R2 and C2 give a
# 15.9 kHz pole driven at 10 kHz, with its input written as the second signal.
# The last two files repeat them with vector names and a single time column.
file mkdir $scratch
set deck [file join $scratch rc_wrdata.sp]
set fh [open $deck w]
puts $fh "* RC noise and sine transient for the wrdata layouts
V1 in 0 dc 1.2 ac 1 sin(1.2 0.1 10k)
R1 in out 10k
C1 out 0 40p
R2 in lag 10k
C2 lag 0 1n
.control
noise v(out) V1 dec 20 10 1meg
setplot noise1
wrdata $scratch/spice_noise.txt onoise_spectrum
setplot tran1
tran 0.5u 500u
wrdata $scratch/spice_sine.txt v(lag) v(in)
set wr_vecnames
setplot noise1
wrdata $scratch/spice_noise_named.txt onoise_spectrum
set wr_singlescale
tran 1u 200u
wrdata $scratch/spice_sine_named.txt v(lag) v(in)
.endc
.end"
close $fh
exec ngspice -b $deck > [file join $scratch rc_wrdata.log] 2>@1
set version [lindex [regexp -inline {ngspice-\d+} [exec ngspice -v]] 0]
foreach name {spice_noise.txt spice_sine.txt spice_noise_named.txt spice_sine_named.txt} {
    set fh [open [file join $scratch $name]]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    write $name $lines " from an RC deck in $version"
}
