# Filter bench runner

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]
source [file join $here trim.tcl]
source [file join $here noise.tcl]
source [file join $here thd.tcl]

namespace eval bench {
    variable root [file dirname $::here]
    variable leaves {dcvc quad quad4 replica ota refbuf vb_gen trim_dac bias pdctl}
    variable parents {core1 servo redtow}
    variable probes 0
    variable opseed ""
}

# Parse the command line or the sign-off environment
proc bench::setup {argv} {
    variable root
    if {[llength $argv] < 1} {
        error "usage: bench.tcl ac|noise|thd|margin|offset|sim ?--corner NAME? ?--trim BITS? ?--dir FOLDER? ?--seed N? ?--swap CELL=FILE?"
    }
    set options [dict create name [lindex $argv 0] trim "" corner "" dir "" swap {} seed ""]
    foreach {key value} [lrange $argv 1 end] {
        switch -- $key {
            --corner { dict set options corner $value }
            --trim { dict set options trim $value }
            --dir { dict set options dir $value }
            --seed { dict set options seed $value }
            --swap {
                if {![regexp {^(\w+)=(.+)$} $value -> cell path] || ![file readable $path]} {
                    error "--swap takes CELL=FILE of a readable file, not '$value'"
                }
                dict set options swap $cell [file normalize $path]
            }
            default { error "unknown option $key" }
        }
    }
    if {[dict get $options name] ni {ac noise thd margin offset sim}} {
        error "unknown bench '[dict get $options name]': valid benches are ac, noise, thd, margin, offset, sim"
    }
    set trim [dict get $options trim]
    if {$trim ne "" && ![regexp {^[01]{4}$} $trim]} {
        error "TRIM '$trim' is not four binary digits t3 t2 t1 t0 (for example 0101)"
    }
    return [simlib::setup $options sim]
}

# Compose a deck from the header, the cells and a bench body
# Lines of tail follow the body, so a .param there overrides the body's own.
proc bench::deck {options body overrides code {tail {}}} {
    variable root
    variable leaves
    variable parents
    variable opseed
    set lines [list "* [dict get $options name] bench, code $code" ".include \"[dict get $options header]\""]
    lappend lines {*}$overrides
    set defined ""
    if {[dict get $options netlist] ne ""} {
        set fh [open [dict get $options netlist]]
        set text [simlib::once [read $fh]]
        close $fh
        set cells [file join [dict get $options dir] cells_once.spice]
        set fh [open $cells w]
        puts $fh $text
        close $fh
        lappend lines ".include \"$cells\""
        set defined [string tolower $text]
    } else {
        foreach cell $leaves {
            set path [file join $root circuits $cell.spice]
            if {[dict exists $options swap $cell]} {
                set path [dict get $options swap $cell]
            }
            lappend lines ".include \"$path\""
        }
    }
    foreach cell $parents {
        if {![regexp "\n\\.subckt $cell " $defined]} {
            set path [file join $root circuits $cell.spice]
            if {[dict exists $options swap $cell]} {
                set path [dict get $options swap $cell]
            }
            lappend lines ".include \"$path\""
        }
    }
    set fh [open [file join $root benches $body.sp]]
    set text [read $fh]
    close $fh
    foreach line [lrange [split $text \n] 1 end] {
        if {[regexp -nocase {^\s*\.inc\w*\s+"?([^"\s]+)"?} $line -> path]} {
            if {[string match ../circuits/* $path] || $path eq "cells.inc"} {
                continue
            }
            set path [file join $root benches $path]
            # the seed's operating point replaces the hints once this run has one
            if {$opseed ne "" && [file tail $path] eq "nodeset.inc"} {
                set path $opseed
            } elseif {$opseed ne "" && [file tail $path] eq "hints.inc"} {
                continue
            }
            set line ".include \"$path\""
        }
        lappend lines $line
    }
    lappend lines {*}$tail ".param code=$code" .end
    return [join $lines \n]\n
}

# Run one deck in the run folder
proc bench::simulate {options body overrides code tag {tail {}}} {
    set dir [dict get $options dir]
    set deck [file join $dir $tag.sp]
    set fh [open $deck w]
    puts -nonewline $fh [deck $options $body $overrides $code $tail]
    close $fh
    set pwd [pwd]
    cd $dir
    try {
        set text [simlib::run $deck [file join $dir $tag.log]]
    } finally {
        cd $pwd
    }
    return [simlib::values $text]
}

proc bench::need {values name tag} {
    if {![dict exists $values $name]} {
        error "the $tag run printed no $name"
    }
    return [dict get $values $name]
}

# Measure f0 at 27 C and 3.3 V for one code
proc bench::probe {options code} {
    variable probes
    incr probes
    set values [simulate $options probe {".temp 27" ".param vdd=3.3"} $code search$code]
    set f0 [need $values f0 "search at code $code"]
    puts "search: code $code gives f0 [format %.3f [expr {$f0 / 1e3}]] kHz"
    return [expr {$f0 / 1e3}]
}

# One cold operating point at 27 C and 3.3 V, checked for regulation, whose node voltages
# start Newton in every later deck of the run: a cold start of the extracted core went
# through dynamic gmin stepping (2,235 iterations, 7.4 s), a seeded one converged in
# 15 to 26 iterations at the other codes. Each deck still solves its own circuit to
# the same tolerances; only the first guess changes.
# The measurement at the corner's own supply and temperature takes a second seed,
# which starts from the first: its deck would otherwise solve two cold operating
# points, one for the servo check and one inside the analysis.
proc bench::seed {options code overrides tag} {
    variable opseed
    set dir [dict get $options dir]
    simulate $options seed $overrides $code $tag
    # The trim DAC's bit nodes swing between rails with the code, and a seed
    # from another code leaves Newton in gmin stepping, so they start unset.
    set count [simlib::nodesets [file join $dir seed.txt] [file join $dir $tag.inc] {*.xdac.*}]
    set opseed [file join $dir $tag.inc]
    puts "$tag: $count node voltages at code $code"
}

# Choose the trim code at 27 C and 3.3 V, or take the pins given
proc bench::choose {options} {
    set trim [dict get $options trim]
    if {$trim ne ""} {
        set code [expr "0b$trim"]
        puts "code = $code"
        return $code
    }
    seed $options 8 {".temp 27" ".param vdd=3.3"} seed
    set found [trim::search [list bench::probe $options] 100.0]
    puts "code = [dict get $found code]"
    puts "end_code = [dict get $found end]"
    return [dict get $found code]
}

# Temperature and supply of a run, as its header sets them
proc bench::conditions {options} {
    set fh [open [dict get $options header]]
    set text [read $fh]
    close $fh
    set temp ""
    set vdd ""
    foreach line [split $text \n] {
        regexp -nocase {^\s*\.temp\s+([-+0-9.eE]+)\s*$} $line -> temp
        regexp -nocase {^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$} $line -> vdd
    }
    if {![string is double -strict $temp] || ![string is double -strict $vdd]} {
        error "header [dict get $options header] sets no .temp or no vdd"
    }
    return [list $temp $vdd]
}

# True where a run sits at the trim search's own 27 C and 3.3 V
proc bench::atSearch {options} {
    lassign [conditions $options] temp vdd
    expr {$temp == 27 && $vdd == 3.3}
}

# f0 at -40 C and 105 C with the code held, from the values of an ac run that ended with temps.inc
# Va must move by at least 1 mV at each end, because a temperature option that never
# reached the devices would leave it within microvolts and pass the rows trivially.
proc bench::temps {values} {
    set va [need $values va_27 ac]
    foreach end {cold hot} {
        set shift [expr {([need $values va_$end ac] - $va) * 1e3}]
        puts "temps: Va moves [format %+.2f $shift] mV at the $end end"
        if {abs($shift) < 1.0} {
            error "Va moved [format %.3f $shift] mV at the $end end, so the temperature did not take"
        }
    }
    dict create f0_cold_khz [format %.4f [expr {[need $values f0_cold ac] / 1e3}]] \
        f0_hot_khz [format %.4f [expr {[need $values f0_hot ac] / 1e3}]]
}

# Measure one bench at the corner with the code held, print its figures and return them
proc bench::measure {options name code} {
    variable root
    variable opseed
    # offset powers up from zero in a transient, which a seed at full supply would not help.
    # At the search's own conditions the search's seed serves ac as it served the probes.
    set search [expr {$name eq "ac" && [atSearch $options]}]
    if {$name ne "offset" && !($search && $opseed ne "")} {
        seed $options $code {} seed_$name
    }
    set tail {}
    if {$search} {
        lappend tail ".include \"[file join $root benches temps.inc]\""
    }
    set values [simulate $options $name {} $code $name $tail]
    set dir [dict get $options dir]
    set figures [dict create]
    switch -- $name {
        ac {
            set dc [need $values dc_gain_db ac]
            dict set figures f0_khz [format %.4f [expr {[need $values f0 ac] / 1e3}]]
            dict set figures h_f0_db [format %.4f [expr {[need $values hf0 ac] - $dc}]]
            dict set figures atten_1meg_db [format %.3f [expr {$dc - [need $values h1meg ac]}]]
            dict set figures dc_gain_db [format %.4f $dc]
            if {$search} {
                set figures [dict merge $figures [temps $values]]
            }
        }
        noise {
            set rms [noise::integrate [file join $dir noise.dat] 100 500e3]
            dict set figures noise_uv [format %.3f $rms]
        }
        thd {
            set result [thd::analyze [file join $dir thd.dat] 10e3 2]
            dict set figures thd_dbc [format %.3f [dict get $result thd_dbc]]
            dict set figures gain_10k_db [format %.4f [dict get $result gain_db]]
        }
        offset {
            dict set figures offset_mv [format %.3f [need $values offset_mv offset]]
        }
        margin {
            dict set figures margin_mv [format %.2f [expr {[need $values margin margin] * 1e3}]]
        }
    }
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
    return $figures
}

# Judge one figure against one row at a corner: met, missed, or why the row does not apply
proc bench::verdict {row value corner} {
    if {[dict exists $row corners] && $corner ni [dict get $row corners]} {
        return "not judged, the row holds at [join [dict get $row corners] {, }] only"
    }
    if {[dict exists $row samples]} {
        return "not judged, the row holds over [dict get $row samples] mismatch samples"
    }
    if {![string is double -strict $value]} {
        error "figure [dict get $row figure] is '$value', not a number"
    }
    set met 1
    if {[dict exists $row min] && $value < [dict get $row min]} {
        set met 0
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        set met 0
    }
    set word [expr {$met ? "met" : "missed"}]
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append word " (stretch)"
    }
    return $word
}

# Word a row's limit, such as 'at least 95, at most 105 kHz'
proc bench::limit {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
    return "[join $parts {, }]$unit"
}

# Set each figure beside the rows that judge it: lines of {figure value limit row verdict}
proc bench::verdicts {figures rows corner} {
    set lines {}
    dict for {figure value} $figures {
        set judged 0
        foreach row $rows {
            if {[dict get $row figure] ne $figure} {
                continue
            }
            lappend lines [list $figure $value [limit $row] [dict get $row name] [verdict $row $value $corner]]
            set judged 1
        }
        if {!$judged} {
            lappend lines [list $figure $value "" "" "no row"]
        }
    }
    return $lines
}

# Print the corner and the netlist a run simulates
proc bench::describe {options} {
    variable leaves
    variable parents
    set name [dict get $options corner]
    set corner [simlib::corner $name]
    set extra {}
    foreach key {res cap hbt} {
        lappend extra "$key [dict get $corner $key]"
    }
    puts "corner $name: process [dict get $corner process], vdd [dict get $corner vdd] V, [dict get $corner temp] C ([join $extra {, }])"
    if {[dict get $options netlist] ne ""} {
        puts "netlist: [dict get $options netlist]"
    } else {
        set files {}
        foreach cell [concat $leaves $parents] {
            if {[dict exists $options swap $cell]} {
                lappend files [dict get $options swap $cell]
            } else {
                lappend files circuits/$cell.spice
            }
        }
        puts "netlist: schematic transistors with their wire estimates, [join $files {, }]"
    }
    puts "decks and logs: [dict get $options dir]"
}

proc bench::main {argv} {
    set options [setup $argv]
    set name [dict get $options name]
    if {$name ne "sim"} {
        measure $options $name [choose $options]
        return
    }

    # Read the limits first, so that a bad file stops the run before any simulation
    set rows [simlib::limits]
    describe $options
    set code [choose $options]
    puts "trim code: $code (t3 t2 t1 t0 [format %04b $code])"
    set figures [dict create]
    foreach bench {ac noise thd} {
        puts "running $bench at [dict get $options corner]"
        dict for {figure value} [measure [dict replace $options name $bench] $bench $code] {
            dict set figures $bench.$figure $value
        }
    }

    # Print every figure beside the specification's limit
    set corner [dict get $options corner]
    puts "\nfigures at $corner against [file join signoff redtow.limits.toml], trim code $code:"
    set format "%-18s %10s  %-32s %-14s %s"
    puts [format $format figure value limit row verdict]
    set missed {}
    foreach line [verdicts $figures $rows $corner] {
        lassign $line figure value limit row word
        puts [format $format $figure $value [expr {$limit eq "" ? "-" : $limit}] [expr {$row eq "" ? "-" : $row}] $word]
        if {$word eq "missed"} {
            lappend missed $row
        }
    }
    if {[llength $missed]} {
        puts "missed at $corner: [join $missed {, }]"
    } else {
        puts "every row that holds at $corner is met"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {bench::main $argv} message]} {
        puts stderr "bench: $message"
        exit 1
    }
}
