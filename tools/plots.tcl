# Datasheet plots

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]
source [file join $here noise.tcl]
source [file join $here thd.tcl]

namespace eval plots {
    variable root [file dirname $::here]
    variable runs [file join $root build datasheet]
    variable doc [file join $root doc]
    variable limit 4
    variable pending {}
    variable running {}
    variable failed {}
}

# Name the checked-out commit, marked when the simulated files differ from it
proc plots::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain --untracked-files=no -- circuits benches tools signoff]
    if {$changed ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# Start the next corner's bench while fewer than the limit run
proc plots::launch {} {
    variable root
    variable runs
    variable limit
    variable pending
    variable running
    while {[dict size $running] < $limit && [llength $pending]} {
        set pending [lassign $pending corner]
        set dir [file join $runs $corner]
        file delete -force $dir
        file mkdir $dir
        set command [list [info nameofexecutable] [file join $root tools bench.tcl] sim --corner $corner --dir $dir]
        set pipe [open |[list {*}$command 2>@1] r]
        fconfigure $pipe -blocking 0 -buffering line
        dict set running $corner [dict create pipe $pipe start [clock seconds] log {}]
        fileevent $pipe readable [list plots::collect $corner]
        puts "plots: $corner started in $dir"
    }
    if {[dict size $running] == 0} {
        set ::plots::done 1
    }
}

# Echo a corner's output and close it at its end
proc plots::collect {corner} {
    variable running
    variable failed
    variable runs
    set pipe [dict get $running $corner pipe]
    while {[gets $pipe line] >= 0} {
        puts "$corner: $line"
        dict with running $corner {
            lappend log $line
        }
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    set seconds [expr {[clock seconds] - [dict get $running $corner start]}]
    set log [dict get $running $corner log]
    dict unset running $corner
    if {$status} {
        puts "plots: $corner failed after $seconds s"
        lappend failed $corner
    } else {
        set code ""
        foreach line $log {
            regexp {^code = (\d+)$} $line -> code
        }
        set fh [open [file join $runs $corner run.txt] w]
        puts $fh "commit = [commit]"
        puts $fh "code = $code"
        puts $fh "seconds = $seconds"
        close $fh
        puts "plots: $corner done in $seconds s, code $code"
    }
    launch
}

# Run every corner's ac, noise and thd benches
proc plots::simulate {corners} {
    variable root
    variable pending $corners

    # Write the ngspice start-up file once, because four benches rewriting it at once can leave one reading it half written.
    set ::env(SPICE_USERINIT_DIR) [simlib::spiceinit [file join $root build spice]]
    variable failed {}
    variable running {}
    launch
    vwait ::plots::done
    if {[llength $failed]} {
        error "bench runs failed at [join $failed {, }]"
    }
}

# Read a run's record of commit, code and time
proc plots::record {corner} {
    variable runs
    set path [file join $runs $corner run.txt]
    if {![file readable $path]} {
        error "$path is missing; run make plots"
    }
    set record [dict create]
    set fh [open $path]
    foreach line [split [read $fh] \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> key value]} {
            dict set record $key $value
        }
    }
    close $fh
    foreach key {commit code seconds} {
        if {![dict exists $record $key]} {
            error "$path holds no $key"
        }
    }
    return $record
}

# Read the two columns of an ac response
proc plots::response {path} {
    set points {}
    foreach {number words} [wrdata::lines $path response] {
        if {[llength $words] != 2 || ![wrdata::finite [lindex $words 0]] || ![wrdata::finite [lindex $words 1]]} {
            error "$path line $number: expected frequency and dB, got '[join $words]'"
        }
        lappend points {*}$words
    }
    if {[llength $points] < 4} {
        error "$path holds fewer than two points"
    }
    return $points
}

# Write x y pairs to a data file for gnuplot
proc plots::table {path points {scale 1.0}} {
    set fh [open $path w]
    foreach {x y} $points {
        puts $fh "$x [expr {$y * $scale}]"
    }
    close $fh
    return $path
}

proc plots::gnuplot {name script} {
    variable runs
    set path [file join $runs plot $name.gp]
    set fh [open $path w]
    puts $fh $script
    close $fh
    set output [exec gnuplot $path 2>@1]
    if {$output ne ""} {
        puts "gnuplot $name: $output"
    }
}

# Draw the three plots from the runs
proc plots::draw {corners} {
    variable runs
    variable doc
    set folder [file join $runs plot]
    file mkdir $folder
    set style "set terminal png size 720,450 font \",10\"\nset grid\nset key top right box opaque\n"
    set colors {tt "#1f4e9c" ss "#2e8b57" ss_hot "#c0392b" ff "#8e44ad"}

    # frequency response
    set lines {}
    foreach corner $corners {
        set data [table [file join $folder response_$corner.dat] \
            [response [file join $runs $corner response.dat]]]
        set code [dict get [record $corner] code]
        lappend lines "\"$data\" with lines lw 2 lc rgb \"[dict get $colors $corner]\" title \"$corner, code $code\" noenhanced"
    }
    gnuplot response "$style
set output \"[file join $doc response.png]\"
set logscale x
set xrange \[100:10e6\]
set yrange \[-100:10\]
set format x \"10^{%L}\"
set xlabel \"frequency (Hz)\"
set ylabel \"|H| differential (dB)\"
set title \"Differential response, schematic transistors, trim code chosen at 27 C\"
plot [join $lines {, }]"

    # output noise density
    set lines {}
    foreach corner $corners {
        set path [file join $runs $corner noise.dat]
        set rms [noise::integrate $path 100 500e3]
        set data [table [file join $folder noise_$corner.dat] [noise::load $path] 1e9]
        lappend lines "\"$data\" with lines lw 2 lc rgb \"[dict get $colors $corner]\" title \"$corner, [format %.1f $rms] uV rms\" noenhanced"
    }
    gnuplot noise "$style
set output \"[file join $doc noise.png]\"
set logscale xy
set xrange \[80:600e3\]
set format x \"10^{%L}\"
set xlabel \"frequency (Hz)\"
set ylabel \"output noise (nV/rtHz)\"
set title \"Differential output noise, integrated from 100 Hz to 500 kHz in the key\"
plot [join $lines {, }]"

    # harmonics of the 10 kHz tone at tt
    set result [thd::analyze [file join $runs tt thd.dat] 10e3 2 9]
    set signal [lindex [dict get $result signals] 0]
    set points [list 10e3 0.0]
    dict for {order level} [dict get $signal hd_dbc] {
        if {$level > -140} {
            lappend points [expr {$order * 10e3}] $level
        }
    }
    set data [table [file join $folder thd_tt.dat] $points]
    gnuplot thd_spectrum "$style
set output \"[file join $doc thd_spectrum.png]\"
set xrange \[0:100e3\]
set yrange \[-140:10\]
set xtics 10e3
set format x \"%.0s%c\"
set xlabel \"frequency (Hz)\"
set ylabel \"level relative to the tone (dBc)\"
set title \"Output harmonics of the 10 kHz tone of 400 mVpp at tt, THD [format %.1f [dict get $result thd_dbc]] dBc, none drawn under -140 dBc\"
unset key
plot \"$data\" using 1:(-140):(0):(\$2 + 140) with vectors nohead lw 8 lc rgb \"[dict get $colors tt]\", \\
     \"$data\" using 1:2:(sprintf(\"%.1f\", \$2)) with labels offset 0,1"
}

# Record how the plots were made
proc plots::note {corners} {
    variable doc
    set commits {}
    set lines {}
    foreach corner $corners {
        set record [record $corner]
        dict lappend commits [dict get $record commit] $corner
        lappend lines "run $corner = code [dict get $record code], [dict get $record seconds] s"
    }
    if {[dict size $commits] != 1} {
        error "the runs come from more than one commit ([dict keys $commits]); run make plots again"
    }
    set version [exec gnuplot --version]
    set fh [open [file join $doc plots.txt] w]
    puts $fh "# Datasheet plots"
    puts $fh "# doc/response.png, doc/noise.png and doc/thd_spectrum.png are generated files."
    puts $fh "# tools/plots.tcl drew them with gnuplot from runs of tools/bench.tcl sim on schematic transistors."
    puts $fh "command = make plots"
    puts $fh "commit = [lindex [dict keys $commits] 0]"
    puts $fh "bench = tclsh tools/bench.tcl sim --corner CORNER --dir build/datasheet/CORNER"
    puts $fh "drawn by = tools/plots.tcl, $version"
    puts $fh "files = doc/response.png doc/noise.png doc/thd_spectrum.png"
    puts $fh [join $lines \n]
    close $fh
}

proc plots::main {argv} {
    variable runs
    set corners [dict keys [simlib::corners]]
    if {$argv ni {{} --draw}} {
        error "usage: plots.tcl ?--draw? (--draw redraws from the runs in build/datasheet)"
    }
    set start [clock seconds]
    if {$argv eq ""} {
        puts "plots: running [join $corners {, }], at most $plots::limit at a time"
        simulate $corners
    }
    foreach corner $corners {
        record $corner
    }
    draw $corners
    note $corners
    foreach name {response noise thd_spectrum} {
        set path [file join $plots::doc $name.png]
        puts "plots: wrote doc/$name.png, [file size $path] bytes"
    }
    puts "plots: wrote doc/plots.txt, [expr {[clock seconds] - $start}] s in all"
}

if {[info script] eq $::argv0} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
