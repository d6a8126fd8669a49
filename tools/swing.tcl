# Output swing at the THD limit

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

namespace eval swing {
    variable root [file dirname $::here]
    variable script [file normalize [info script]]
    variable corners {tt ss ss_hot ff}
    variable limit -55.0
    variable start 400
    variable step 50
    variable resolution 10
    variable ceiling 2400
    variable steep 6.0
    variable frequency 10e3
    variable parallel 2
    variable jobs [dict create]
    variable running 0
    namespace import ::wrdata::finite
}

proc swing::whole {value what} {
    if {![string is integer -strict $value] || $value <= 0} {
        error "$what must be a positive whole number of mVpp, got '$value'"
    }
}

# Call measure for one amplitude and check what it gives
proc swing::probe {measure amplitude} {
    set thd [{*}$measure $amplitude]
    if {![finite $thd]} {
        error "THD at $amplitude mVpp is '$thd', not a number"
    }
    return $thd
}

# Step the amplitude up until THD is over the limit, then halve the last step down to the resolution
# The measure command takes an amplitude in mVpp differential and returns THD in dBc.
proc swing::search {measure start step resolution ceiling limit} {
    foreach {value what} [list $start "start" $step "step" $resolution "resolution" $ceiling "ceiling"] {
        whole $value $what
    }
    if {$resolution > $step || $ceiling < $start} {
        error "resolution $resolution must not exceed step $step, nor start $start the ceiling $ceiling"
    }
    if {![finite $limit]} {
        error "limit '$limit' is not a number"
    }

    # Coarse steps from the start
    set points [dict create]
    set thd [probe $measure $start]
    dict set points $start $thd
    if {$thd > $limit} {
        error "THD is [format %.2f $thd] dBc at the start amplitude of $start mVpp, above the limit of $limit dBc"
    }
    set low $start
    set high ""
    for {set amplitude [expr {$start + $step}]} {$amplitude <= $ceiling} {incr amplitude $step} {
        set thd [probe $measure $amplitude]
        dict set points $amplitude $thd
        if {$thd > $limit} {
            set high $amplitude
            break
        }
        set low $amplitude
    }
    if {$high eq ""} {
        return [dict create largest $low failing "" coarse {} points $points]
    }
    set coarse [list $low $high]

    # Halve on the resolution grid
    while {$high - $low > $resolution} {
        set middle [expr {$low + max(1, round(($high - $low) / (2.0 * $resolution))) * $resolution}]
        if {$middle >= $high} {
            set middle [expr {$high - $resolution}]
        }
        set thd [probe $measure $middle]
        dict set points $middle $thd
        if {$thd > $limit} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [dict create largest $low failing $high coarse $coarse points $points]
}

# Growth of THD in dB per dB of amplitude between neighbouring points, as {from to growth}
proc swing::growth {points} {
    set amplitudes [lsort -real [dict keys $points]]
    set rows {}
    foreach from [lrange $amplitudes 0 end-1] to [lrange $amplitudes 1 end] {
        set rise [expr {[dict get $points $to] - [dict get $points $from]}]
        lappend rows [list $from $to [expr {$rise / (20 * log10(double($to) / $from))}]]
    }
    return $rows
}

# Call the edge a jump where THD grows faster than steep dB per dB over the coarse step that crosses the limit
# A weak polynomial term of order n grows by n - 1 dB per dB of drive, so a steeper rise means a node has run out of room.
proc swing::edge {result steep} {
    if {[dict get $result failing] eq ""} {
        return none
    }
    lassign [dict get $result coarse] low high
    set points [dict get $result points]
    foreach amplitude [list $low $high] {
        if {![dict exists $points $amplitude]} {
            error "the coarse step $low to $high mVpp has no THD at $amplitude mVpp"
        }
    }
    set growth [lindex [growth [dict create $low [dict get $points $low] $high [dict get $points $high]]] 0 2]
    return [expr {$growth > $steep ? "jump" : "smooth"}]
}

# Dynamic range in dB of an amplitude in mVpp differential against an integrated noise in uV rms
proc swing::range {amplitude noise} {
    foreach {value what} [list $amplitude amplitude $noise noise] {
        if {![finite $value] || $value <= 0} {
            error "$what must be a positive number, got '$value'"
        }
    }
    expr {20 * log10($amplitude * 1e3 / (2 * sqrt(2)) / $noise)}
}

# Read the noise row of one corner from a signoff values.csv
proc swing::noise {path corner} {
    if {![file readable $path]} {
        error "values file $path is missing"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the signoff header row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path line $number has [llength $fields] fields, not 5: '$line'"
        }
        lassign $fields row where value unit
        if {$row ne "noise" || $where ne $corner} {
            continue
        }
        if {$unit ne "uV" || ![finite $value] || $value <= 0} {
            error "$path line $number has a noise figure that is not a positive number of uV: '$line'"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] noise rows at $corner, not one"
    }
    return [lindex $found 0]
}

# Corner with the least swing, as {corner swing}
proc swing::least {swings} {
    if {![dict size $swings]} {
        error "no corner has a swing"
    }
    set best ""
    dict for {corner amplitude} $swings {
        if {![finite $amplitude]} {
            error "swing at $corner is '$amplitude', not a number"
        }
        if {$best eq "" || $amplitude < [lindex $best 1]} {
            set best [list $corner $amplitude]
        }
    }
    return $best
}

# Node with the least room to a rail, as {node room}
proc swing::tightest {rooms} {
    if {![dict size $rooms]} {
        error "no node to judge"
    }
    set best ""
    dict for {node span} $rooms {
        set room [lindex $span 2]
        if {![finite $room]} {
            error "room at $node is '$room', not a number"
        }
        if {$best eq "" || $room < [lindex $best 1]} {
            set best [list $node $room]
        }
    }
    return $best
}

# Pair with the most harmonic voltage, its fundamental peak times its THD, as {pair mV}
# Harmonic voltage rather than THD, because a virtual ground has a large THD of almost nothing.
proc swing::harshest {pairs} {
    if {![dict size $pairs]} {
        error "no pair to judge"
    }
    set best ""
    dict for {pair figures} $pairs {
        lassign $figures amplitude thd
        if {![finite $amplitude] || ![finite $thd]} {
            error "pair $pair has amplitude '$amplitude' and THD '$thd', not numbers"
        }
        set harmonic [expr {$amplitude * 1e3 * 10 ** ($thd / 20.0)}]
        if {$best eq "" || $harmonic > [lindex $best 1]} {
            set best [list $pair $harmonic]
        }
    }
    return $best
}

# Lowest and highest value of every signal over the last time span of a transient, as name -> {low high}
proc swing::extremes {path span} {
    lassign [thd::load $path] times signals
    set stop [lindex $times end]
    set found [dict create]
    foreach {name values} $signals {
        set low Inf
        set high -Inf
        foreach time $times value $values {
            if {$time >= $stop - $span} {
                set low [expr {min($low, $value)}]
                set high [expr {max($high, $value)}]
            }
        }
        dict set found $name [list $low $high]
    }
    return $found
}

# Options of a run at one corner, with its own header
proc swing::options {corner dir} {
    file mkdir $dir
    set header [file join $dir header.spice]
    set fh [open $header w]
    puts -nonewline $fh [simlib::header [simlib::corner $corner]]
    close $fh
    return [dict create name thd corner $corner dir $dir swap {} seed "" trim "" header $header netlist ""]
}

# THD of one amplitude with the code held
# The input amplitude at the pins is checked, because a vpk that did not reach the deck would pass unseen.
proc swing::thd {options code amplitude} {
    variable frequency
    set dir [dict get $options dir]
    set tag thd_$amplitude
    bench::simulate $options thd {} $code $tag [list ".param vpk=[expr {$amplitude / 4000.0}]"]
    set path [file join $dir $tag.dat]
    file rename -force [file join $dir thd.dat] $path
    set result [thd::analyze $path $frequency 2]
    set input [expr {[dict get [lindex [dict get $result signals] 1] amplitude] * 2e3}]
    if {abs($input / $amplitude - 1) > 0.05} {
        error "the input at the pins is [format %.1f $input] mVpp at $amplitude mVpp asked"
    }
    set value [dict get $result thd_dbc]
    puts "$amplitude mVpp, THD [format %.2f $value] dBc"
    return $value
}

# Pair THD and node extremes at one amplitude
proc swing::nodes {options code amplitude vdd} {
    variable frequency
    set dir [dict get $options dir]
    bench::simulate $options clip {} $code clip_$amplitude [list ".param vpk=[expr {$amplitude / 4000.0}]"]
    foreach kind {pairs nodes} {
        file rename -force [file join $dir clip_$kind.dat] [file join $dir clip_${kind}_$amplitude.dat]
    }
    set pairs [dict create]
    foreach signal [dict get [thd::analyze [file join $dir clip_pairs_$amplitude.dat] $frequency 2] signals] {
        dict set pairs [dict get $signal name] [list [dict get $signal amplitude] [dict get $signal thd_dbc]]
    }
    set rooms [dict create]
    dict for {name span} [extremes [file join $dir clip_nodes_$amplitude.dat] [expr {2 / $frequency}]] {
        lassign $span low high
        dict set rooms $name [list $low $high [expr {min($low, $vdd - $high)}]]
    }
    return [dict create pairs $pairs rooms $rooms]
}

# Job: noise, trim code, swing search and the nodes either side of the edge at one corner
proc swing::job {corner dir values} {
    variable root
    variable start
    variable step
    variable resolution
    variable ceiling
    variable limit
    variable steep
    file mkdir $dir

    # Noise from the noise bench at the corner, or from a values file
    if {$values eq ""} {
        set out [file join $dir noise]
        set log [file join $dir noise.log]
        puts "signoff sim noise"
        set status [catch {exec signoff sim [file join $root signoff redtow.toml] noise --corner $corner \
            --samples 0 -j 1 --out $out > $log 2>@1} message]
        set values [file join $out spec values.csv]
        if {$status && ![file exists $values]} {
            error "signoff sim noise failed at $corner: $message (see $log)"
        }
    }
    set noise [noise $values $corner]
    puts "noise [format %.3f $noise] uV from $values"

    # Trim code at 27 C and 3.3 V, then one seed at the corner
    set options [options $corner [file join $dir thd]]
    set code [bench::choose $options]
    bench::seed $options $code {} seed_thd

    set result [search [list swing::thd $options $code] $start $step $resolution $ceiling $limit]
    set edge [edge $result $steep]
    set largest [dict get $result largest]
    puts "swing $largest mVpp, edge $edge"

    # Nodes at the swing and two coarse steps past it
    set vdd [dict get [simlib::corner $corner] vdd]
    set probes [dict create]
    foreach amplitude [list $largest [expr {$largest + 2 * $step}]] {
        dict set probes $amplitude [nodes $options $code $amplitude $vdd]
    }

    return [dict create corner $corner code $code noise $noise values $values search $result edge $edge \
        range [range $largest $noise] probes $probes]
}

# Start one corner as its own tclsh, its output prefixed with the corner
proc swing::launch {corner dir values} {
    variable script
    variable jobs
    variable running
    set channel [open |[list [info nameofexecutable] $script --job $corner $dir $values 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    dict set jobs $corner [dict create channel $channel dir $dir start [clock milliseconds] status running last ""]
    incr running
    fileevent $channel readable [list swing::listen $corner]
}

proc swing::listen {corner} {
    variable jobs
    variable running
    set channel [dict get $jobs $corner channel]
    while {[gets $channel line] >= 0} {
        puts "$corner: $line"
        if {[string trim $line] ne ""} {
            dict set jobs $corner last $line
        }
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel}] ? "failed" : "done"}]
    set seconds [expr {([clock milliseconds] - [dict get $jobs $corner start]) / 1000.0}]
    dict set jobs $corner status $status
    puts "$corner: $status after [format %.0f $seconds] s"
    incr running -1
    set ::swing::tick 1
}

proc swing::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        error "git gives no commit for $root: $commit"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no -- . :!doc/swing.md]
    return [expr {$changes eq "" ? $commit : "$commit with uncommitted changes"}]
}

# Write the results file
proc swing::report {path results failures commit} {
    variable limit
    variable start
    variable step
    variable resolution
    variable ceiling
    variable steep
    variable frequency
    set lines [list "# Output swing" "" \
        "Generated by \`make swing\` (tools/swing.tcl) on commit $commit." "" \
        "The swing is the largest differential input amplitude at [format %g [expr {$frequency / 1e3}]] kHz whose THD at the output is at most [format %g $limit] dBc. It is found on schematic transistors at each corner, with the trim code chosen at 27 C and 3.3 V as the thd bench chooses it. The amplitude steps up by $step mVpp from $start mVpp, and the step that crosses the limit is halved down to $resolution mVpp. The search ends at $ceiling mVpp. The dynamic range is the swing in rms against the integrated output noise of the noise bench at the same corner (100 Hz to 500 kHz)." "" \
        "| Corner | Trim code | Swing (mVpp) | THD at the swing (dBc) | Next amplitude (mVpp) | Edge | Noise (uV) | Dynamic range (dB) |" \
        "|---|---|---|---|---|---|---|---|"]
    set swings [dict create]
    dict for {corner result} $results {
        set search [dict get $result search]
        set largest [dict get $search largest]
        set failing [dict get $search failing]
        dict set swings $corner $largest
        lappend lines "| $corner | [dict get $result code] | $largest | [format %.2f [dict get $search points $largest]] | [expr {$failing eq "" ? "none up to $ceiling" : $failing}] | [dict get $result edge] | [format %.2f [dict get $result noise]] | [format %.2f [dict get $result range]] |"
    }
    foreach failure $failures {
        lappend lines "| [lindex $failure 0] | | failed | | | | | |"
    }
    lappend lines ""
    if {[dict size $swings]} {
        lassign [least $swings] corner amplitude
        lappend lines "The least swing is $amplitude mVpp, at $corner. An edge is called a jump where THD grows by more than [format %g $steep] dB per dB of amplitude over the $step mVpp step that crosses the limit, because a weak polynomial term of order n grows by n - 1 dB per dB." ""
    }
    foreach failure $failures {
        lappend lines "The run at [lindex $failure 0] failed: [lindex $failure 1]" ""
    }

    # THD against amplitude
    dict for {corner result} $results {
        set points [dict get $result search points]
        lappend lines "## THD at $corner" "" "| Amplitude (mVpp) | THD (dBc) | Growth from the amplitude below (dB/dB) |" "|---|---|---|"
        set growths [dict create]
        foreach row [growth $points] {
            dict set growths [lindex $row 1] [lindex $row 2]
        }
        foreach amplitude [lsort -integer [dict keys $points]] {
            set growth [expr {[dict exists $growths $amplitude] ? [format %.1f [dict get $growths $amplitude]] : ""}]
            lappend lines "| $amplitude | [format %.2f [dict get $points $amplitude]] | $growth |"
        }
        lappend lines ""

        # Nodes either side of the edge
        set probes [dict get $result probes]
        set amplitudes [lsort -integer [dict keys $probes]]
        set words {}
        foreach amplitude $amplitudes {
            lassign [harshest [dict get $probes $amplitude pairs]] pair harmonic
            lassign [tightest [dict get $probes $amplitude rooms]] node room
            lappend words "at $amplitude mVpp the pair with the most harmonic voltage is $pair ([format %.2f $harmonic] mV) and the node nearest a rail is $node ([format %.3f $room] V)"
        }
        lappend lines "At $corner, [join $words {, and }]." ""
        lappend lines "Differential pairs at $corner, THD in dBc and amplitude in mV peak:" "" \
            "| Pair | [join [lmap amplitude $amplitudes {string cat "THD at $amplitude mVpp"}] { | }] | [join [lmap amplitude $amplitudes {string cat "peak at $amplitude mVpp"}] { | }] |" \
            "|---|[string repeat ---| [expr {2 * [llength $amplitudes]}]]"
        foreach pair [dict keys [dict get $probes [lindex $amplitudes 0] pairs]] {
            set thds [lmap amplitude $amplitudes {format %.1f [lindex [dict get $probes $amplitude pairs $pair] 1]}]
            set peaks [lmap amplitude $amplitudes {format %.1f [expr {[lindex [dict get $probes $amplitude pairs $pair] 0] * 1e3}]}]
            lappend lines "| $pair | [join $thds { | }] | [join $peaks { | }] |"
        }
        lappend lines "" "Single-ended nodes at $corner, lowest and highest voltage over the last two periods and the room left to the nearer rail, in V:" "" \
            "| Node | [join [lmap amplitude $amplitudes {string cat "range at $amplitude mVpp"}] { | }] | [join [lmap amplitude $amplitudes {string cat "room at $amplitude mVpp"}] { | }] |" \
            "|---|[string repeat ---| [expr {2 * [llength $amplitudes]}]]"
        foreach node [dict keys [dict get $probes [lindex $amplitudes 0] rooms]] {
            set spans [lmap amplitude $amplitudes {lassign [dict get $probes $amplitude rooms $node] low high; format "%.3f to %.3f" $low $high}]
            set rooms [lmap amplitude $amplitudes {format %.3f [lindex [dict get $probes $amplitude rooms $node] 2]}]
            lappend lines "| $node | [join $spans { | }] | [join $rooms { | }] |"
        }
        lappend lines ""
    }
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    close $fh
}

proc swing::main {argv} {
    variable root
    variable corners
    variable jobs
    variable running
    variable parallel
    set start [clock milliseconds]

    # Corners and an optional values file
    set chosen $corners
    set values ""
    foreach {key value} $argv {
        switch -- $key {
            --corners { set chosen [split [string map {, " "} $value]] }
            --noise {
                if {![file readable $value]} {
                    error "--noise takes a readable values.csv, not '$value'"
                }
                set values [file normalize $value]
            }
            default { error "usage: swing.tcl ?--corners tt,ss,ss_hot,ff? ?--noise values.csv?" }
        }
    }
    set chosen [lsearch -all -inline -not $chosen {}]
    if {![llength $chosen]} {
        error "no corner given"
    }
    foreach corner $chosen {
        simlib::corner $corner
        if {$values ne ""} {
            noise $values $corner
        }
    }

    set build [file join $root build swing]
    file mkdir $build
    set ::env(SPICE_USERINIT_DIR) [simlib::spiceinit [file join $build spice]]
    set commit [commit]
    puts "swing: corners [join $chosen {, }], $parallel at a time, run folders in $build"

    # Run the corners
    set queue $chosen
    while {[llength $queue] || $running} {
        while {$running < $parallel && [llength $queue]} {
            set queue [lassign $queue corner]
            set dir [file join $build $corner]
            file delete -force $dir
            launch $corner $dir $values
        }
        if {$running} {
            vwait ::swing::tick
        }
    }

    # Collect them in corner order
    set results [dict create]
    set failures {}
    foreach corner $chosen {
        set dir [dict get $jobs $corner dir]
        if {[dict get $jobs $corner status] ne "done"} {
            lappend failures [list $corner [dict get $jobs $corner last]]
            continue
        }
        set fh [open [file join $dir result]]
        dict set results $corner [read $fh]
        close $fh
    }

    set path [file join $root doc swing.md]
    report $path $results $failures $commit
    puts "\nwrote doc/swing.md"
    puts [format "%-8s %6s %12s %8s %12s %10s" corner code swing_mvpp edge noise_uv range_db]
    dict for {corner result} $results {
        puts [format "%-8s %6s %12s %8s %12.3f %10.2f" $corner [dict get $result code] \
            [dict get $result search largest] [dict get $result edge] [dict get $result noise] [dict get $result range]]
    }
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]
    if {[llength $failures]} {
        foreach failure $failures {
            puts "failed at [lindex $failure 0]: [lindex $failure 1]"
        }
        puts "swing: FAILED after [format %.1f $minutes] min"
        return 1
    }
    puts "swing: every corner finished, [format %.1f $minutes] min"
    return 0
}

if {[info script] eq $::argv0} {
    if {[lindex $argv 0] eq "--job"} {
        lassign $argv - corner dir values
        if {[catch {swing::job $corner $dir $values} result]} {
            puts stderr $result
            exit 1
        }
        set fh [open [file join $dir result] w]
        puts $fh $result
        close $fh
        exit 0
    }
    if {[catch {swing::main $argv} status]} {
        puts stderr "swing: $status"
        exit 1
    }
    exit $status
}
