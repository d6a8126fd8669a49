# Output noise by block

namespace eval noisesplit {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable fmin 100
    variable fmax 500e3

    # Generator names that ngspice 45 gives PSP 103 (OSDI), R3_CMC (OSDI) and its own resistor
    variable flicker {flicker 1overf {body 1/f noise}}
    variable white {
        idid ididedge igd igig igs ibd ibs rbulk rdrain rgate rjund rjuns rsource rwell thermal
        {body thermal noise} {end 1 parasitic shot noise} {end 1 resistance thermal noise}
        {end 2 parasitic shot noise} {end 2 resistance thermal noise}
    }

    # Nets inside the X1 and X2 follower sections of the DCVC cell
    variable followerNets {d1 d2 s1a s1b p1a p1b k1 k2 n2a n2b}

    # Blocks in the order of the table
    variable blocks {dcvc1 dcvc2 q1 q3 q2 q4 servo input other}
    variable titles {
        dcvc1 "DCVC1 (core1)" dcvc2 DCVC2 q1 "Q1 (core1)" q3 "Q3 (core1)" q2 Q2 q4 Q4
        servo "servo" input "input resistors" other "other"
    }
}

source [file join $noisesplit::here simlib.tcl]
source [file join $noisesplit::here noise.tcl]

# Read an ASCII raw file of one real plot: a list of names and a list of columns
proc noisesplit::readRaw {path} {
    set text [wrdata::filled $path "noise raw file"]
    set marker [string first "\nValues:\n" $text]
    if {$marker < 0} {
        error "$path has no Values: section, so it is not an ASCII raw file"
    }
    set head [split [string range $text 0 $marker] \n]
    set body [string range $text [expr {$marker + 9}] end]

    set count ""
    set points ""
    set names {}
    set listing 0
    foreach line $head {
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} {
            continue
        }
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} {
            continue
        }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path holds '$flags' data, not real densities"
        }
        if {[string trim $line] eq "Variables:"} {
            set listing 1
            continue
        }
        if {!$listing || [string trim $line] eq ""} {
            continue
        }

        # Split on tabs, because generator names can hold spaces
        set fields [split [string trimleft $line \t] \t]
        if {[llength $fields] < 3 || ![string is integer -strict [lindex $fields 0]]
                || [lindex $fields 0] != [llength $names]} {
            error "$path has a garbled variable line '$line'"
        }
        lappend names [string tolower [lindex $fields 1]]
    }
    if {$count eq "" || $points eq "" || !$listing} {
        error "$path lacks the variable count, the point count or the variable list"
    }
    if {[llength $names] != $count} {
        error "$path lists [llength $names] variables, not $count"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$path does not start with a frequency scale"
    }

    set values [regexp -all -inline {\S+} $body]
    if {[llength $values] != $points * ($count + 1)} {
        error "$path holds [llength $values] numbers, not $points points of $count variables and an index"
    }
    set columns [lrepeat $count {}]
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        if {[lindex $values $position] ne $point} {
            error "$path point $point starts with '[lindex $values $position]'"
        }
        incr position
        for {set index 0} {$index < $count} {incr index} {
            set value [lindex $values $position]
            if {![wrdata::finite $value]} {
                error "$path point $point of [lindex $names $index] is '$value', not a number"
            }
            lset columns $index end+1 $value
            incr position
        }
    }
    return [list $names $columns]
}

# Pair a frequency column with a density column
proc noisesplit::spectrum {frequencies densities} {
    set points {}
    foreach frequency $frequencies density $densities {
        lappend points $frequency $density
    }
    return $points
}

# Split the onoise vectors into device totals and generators
# Every generator is named after its device with a suffix, and every device must have one.
proc noisesplit::generators {names columns} {
    set frequencies [lindex $columns 0]
    set known [dict create]
    set total ""
    foreach name $names column $columns {
        if {$name eq "onoise_spectrum"} {
            set total [spectrum $frequencies $column]
        } elseif {[string match onoise_* $name]} {
            dict set known [string range $name 7 end] 1
        }
    }
    if {$total eq ""} {
        error "the noise plot holds no onoise_spectrum"
    }

    set devices [dict create]
    dict for {name -} $known {
        if {[owner $name $known] eq ""} {
            dict set devices $name 0
        }
    }

    set found {}
    foreach name $names column $columns {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set name [string range $name 7 end]
        if {[dict exists $devices $name]} {
            continue
        }
        set device [owner $name $devices]
        if {$device eq ""} {
            error "generator $name belongs to no device total in the noise plot"
        }
        dict incr devices $device
        lappend found [list $device [string range $name [string length $device]+1 end] \
                [spectrum $frequencies $column]]
    }
    dict for {device count} $devices {
        if {$count == 0} {
            error "device $device has a total but no generator in the noise plot"
        }
    }
    return [list $total $found]
}

# Longest name in a dict that prefixes this one at an underscore
proc noisesplit::owner {name names} {
    set end [string length $name]
    while {[set end [string last _ $name [expr {$end - 1}]]] > 0} {
        set prefix [string range $name 0 [expr {$end - 1}]]
        if {[dict exists $names $prefix]} {
            return $prefix
        }
    }
    return ""
}

# Tell flicker from white generators by name
proc noisesplit::kind {suffix} {
    variable flicker
    variable white
    if {$suffix in $flicker} {
        return flicker
    }
    if {$suffix in $white} {
        return white
    }
    error "generator '$suffix' is neither a known flicker nor a known white generator"
}

# Instance path of a device, without the type letter ngspice puts in front
proc noisesplit::path {device} {
    if {[regexp {^[a-z]\.(.+)$} $device -> rest]} {
        return $rest
    }
    return $device
}

# Read the instances of one subcircuit as name, model and nodes
proc noisesplit::instances {text cell} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    set inside 0
    set seen 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr seen $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        switch -- [string index $first 0] {
            x {
                set nodes {}
                set model ""
                foreach word [lrange $words 1 end] {
                    if {$word eq "params:"} {
                        break
                    }
                    if {[string first = $word] < 0} {
                        lappend nodes $word
                    }
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                if {$model eq "" || ![llength $nodes]} {
                    error "instance line of $cell has no nodes or model: '$line'"
                }
                lappend found [list $first $model $nodes]
            }
            r {
                if {[llength $words] < 4} {
                    error "resistor line of $cell is short: '$line'"
                }
                lappend found [list $first resistor [lrange $words 1 2]]
            }
            c {}
            default {
                error "$cell holds an element that the split does not know: '$line'"
            }
        }
    }
    if {$seen != 1} {
        error "the netlist defines subcircuit $cell $seen times, not once"
    }
    if {$inside} {
        error "subcircuit $cell has no .ends"
    }
    return $found
}

proc noisesplit::isMos {model} {
    string match *mos* $model
}

proc noisesplit::isResistor {model} {
    expr {$model in {resistor rppd rhigh rsil}}
}

# Drawn resistors come in segments, while the plain resistors of an extracted netlist tie floating nets to ground
proc noisesplit::isSegment {model} {
    expr {$model in {rppd rhigh rsil}}
}

# Nodes through which a device's current flows: drain and source, or both resistor ends
proc noisesplit::ends {model nodes} {
    if {[isMos $model]} {
        return [list [lindex $nodes 0] [lindex $nodes 2]]
    }
    if {[isResistor $model]} {
        return [lrange $nodes 0 1]
    }
    return {}
}

# Names of the devices in the X follower sections
# An extracted resistor comes in segments, so its inner nets, which only resistor ends
# touch, carry the membership from one segment to the next.
proc noisesplit::followers {instances prefix ports} {
    variable followerNets
    set members [dict create]
    foreach net $followerNets {
        dict set members $prefix$net 1
    }

    set touches [dict create]
    foreach instance $instances {
        lassign $instance name model nodes
        if {$model eq "resistor"} {
            continue
        }
        set ends [expr {[isSegment $model] ? [lrange $nodes 0 1] : {}}]
        foreach node $nodes {
            if {$node ni $ends} {
                dict set touches $node 1
            }
        }
    }

    set grown 1
    while {$grown} {
        set grown 0
        foreach instance $instances {
            lassign $instance name model nodes
            if {![isSegment $model]} {
                continue
            }
            lassign $nodes a b
            foreach {from to} [list $a $b $b $a] {
                if {[dict exists $members $from] && ![dict exists $members $to]
                        && ![dict exists $touches $to] && $to ni $ports} {
                    dict set members $to 1
                    set grown 1
                }
            }
        }
    }

    set found {}
    foreach instance $instances {
        lassign $instance name model nodes
        foreach node [ends $model $nodes] {
            if {[dict exists $members $node]} {
                lappend found $name
                break
            }
        }
    }
    return $found
}

# Role of every instance of core1: q1, q3, dcvc1, follower, dcvc (a whole DCVC cell) or other
proc noisesplit::coreRoles {instances} {
    set ports {inp inn outp outn x1 x2 zp zn bpp bpn vcm va vb ib vdd vss}
    set followers [followers $instances xdcvc1_ $ports]
    set roles [dict create]
    foreach instance $instances {
        lassign $instance name model nodes
        if {$model eq "resistor"} {
            set role other
        } elseif {$model eq "dcvc"} {
            set role dcvc
        } elseif {$model in {quad quad4} || ([isMos $model] && [lindex $nodes 1] in {va vb})} {
            set outer [expr {$model in {quad quad4} ? $nodes : [ends $model $nodes]}]
            set feedback [expr {[lsearch -exact $outer outp] >= 0 || [lsearch -exact $outer outn] >= 0}]
            set input [expr {[lsearch -exact $outer inp] >= 0 || [lsearch -exact $outer inn] >= 0}]
            if {$feedback == $input} {
                error "quad device $name of core1 reaches [expr {$feedback ? {both} : {neither of}}] outp/outn and inp/inn"
            }
            set role [expr {$feedback ? "q1" : "q3"}]
        } elseif {$name in $followers} {
            set role follower
        } else {
            set role dcvc1
        }
        dict set roles $name $role
    }
    return $roles
}

# Roles of core1 and of the DCVC cell from the run's netlist
proc noisesplit::roles {text} {
    set dcvc [instances $text dcvc]
    set ports {x1 x2 zp zn op on vcm ib vdd vss}
    set dcvcRoles [dict create]
    set followers [followers $dcvc "" $ports]
    foreach instance $dcvc {
        set name [lindex $instance 0]
        dict set dcvcRoles $name [expr {$name in $followers ? "follower" : "dcvc"}]
    }
    dict create core1 [coreRoles [instances $text core1]] dcvc $dcvcRoles
}

# Block of a device path and whether it sits in an X follower section
proc noisesplit::block {path roles} {
    set parts [split $path .]
    if {$path in {rinp rinn}} {
        return {input 0}
    }
    if {[lindex $parts 0] ne "xdut" || [llength $parts] < 3} {
        return {other 0}
    }
    set instance [lindex $parts 2]
    switch -- [lindex $parts 1] {
        xcore1 {
            if {![dict exists $roles core1 $instance]} {
                error "device $path is not an instance of core1 in the netlist"
            }
            set role [dict get $roles core1 $instance]
            if {$role eq "dcvc"} {
                return [list dcvc1 [inDcvc $path [lindex $parts 3] $roles]]
            }
            if {$role eq "follower"} {
                return {dcvc1 1}
            }
            return [list $role 0]
        }
        xdcvc2 {
            return [list dcvc2 [inDcvc $path $instance $roles]]
        }
        xq2 {
            return {q2 0}
        }
        xq4 {
            return {q4 0}
        }
        xservo {
            return {servo 0}
        }
    }
    return {other 0}
}

proc noisesplit::inDcvc {path instance roles} {
    if {![dict exists $roles dcvc $instance]} {
        error "device $path is not an instance of the DCVC cell in the netlist"
    }
    expr {[dict get $roles dcvc $instance] eq "follower"}
}

# Integrate every generator over the band: device, generator, power in V^2, kind
proc noisesplit::powers {generators} {
    variable fmin
    variable fmax
    set rows {}
    foreach generator $generators {
        lassign $generator device suffix points
        set rms [noise::band $points $fmin $fmax]
        lappend rows [list $device $suffix [expr {$rms * $rms}] [kind $suffix]]
    }
    return $rows
}

# Sum the powers by block
proc noisesplit::tally {rows roles} {
    variable blocks
    set sums [dict create total 0.0 flicker 0.0]
    foreach block $blocks {
        dict set sums $block [dict create power 0.0 flicker 0.0 follower 0.0 count 0]
    }
    foreach row $rows {
        lassign $row device suffix power kind
        lassign [block [path $device] $roles] block inFollower
        dict set sums $block power [expr {[dict get $sums $block power] + $power}]
        dict set sums $block count [expr {[dict get $sums $block count] + 1}]
        dict set sums total [expr {[dict get $sums total] + $power}]
        if {$kind eq "flicker"} {
            dict set sums $block flicker [expr {[dict get $sums $block flicker] + $power}]
            dict set sums flicker [expr {[dict get $sums flicker] + $power}]
        }
        if {$inFollower} {
            dict set sums $block follower [expr {[dict get $sums $block follower] + $power}]
        }
    }
    if {[dict get $sums total] <= 0} {
        error "the generators sum to no noise power"
    }
    return $sums
}

# Sum the generators of one name within each block, the X followers apart
proc noisesplit::kinds {rows roles} {
    variable titles
    set sums [dict create]
    foreach row $rows {
        lassign $row device suffix power
        lassign [block [path $device] $roles] block inFollower
        set label [dict get $titles $block]
        if {$inFollower} {
            append label ", X followers"
        }
        set key [list $label $suffix]
        if {![dict exists $sums $key]} {
            dict set sums $key 0.0
        }
        dict set sums $key [expr {[dict get $sums $key] + $power}]
    }
    set found {}
    dict for {key power} $sums {
        lappend found [list {*}$key $power]
    }
    return $found
}

# The largest rows by power, largest first
proc noisesplit::largest {rows count} {
    lrange [lsort -real -decreasing -index 2 $rows] 0 [expr {$count - 1}]
}

proc noisesplit::uv {power} {
    expr {1e6 * sqrt($power)}
}

proc noisesplit::percent {part whole} {
    expr {$whole > 0 ? 100.0 * $part / $whole : 0.0}
}

# Table rows: block, rms in uV, share of the total power in %, flicker share of the block in %
proc noisesplit::table {sums} {
    variable blocks
    variable titles
    set total [dict get $sums total]
    set lines {}
    foreach block $blocks {
        set power [dict get $sums $block power]
        lappend lines [list [dict get $titles $block] [uv $power] [percent $power $total] \
                [percent [dict get $sums $block flicker] $power]]
        if {$block in {dcvc1 dcvc2}} {
            set part [dict get $sums $block follower]
            lappend lines [list "of which X followers" [uv $part] [percent $part $total] ""]
        }
    }
    lappend lines [list "sum of generators" [uv $total] 100.0 [percent [dict get $sums flicker] $total]]
    return $lines
}

# Every named block must hold generators, or the grouping has lost it
proc noisesplit::check {sums} {
    variable blocks
    variable titles
    foreach block $blocks {
        if {$block ne "other" && [dict get $sums $block count] == 0} {
            error "no generator was grouped into [dict get $titles $block]"
        }
    }
    foreach block {dcvc1 dcvc2} {
        if {[dict get $sums $block follower] <= 0} {
            error "no X follower generator was found in [dict get $titles $block]"
        }
    }
}

# Parse the command line
proc noisesplit::setup {argv} {
    variable root
    set options [dict create corner ff out "" run "" doc [file join $root doc noise_split.md] schematic 0]
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set key [lindex $argv $index]
        if {$key eq "--schematic"} {
            dict set options schematic 1
            continue
        }
        if {$key ni {--corner --out --run --doc} || $index + 1 >= [llength $argv]} {
            error "usage: noise_split.tcl ?--corner NAME? ?--out FOLDER? ?--run FOLDER? ?--doc FILE? ?--schematic?"
        }
        dict set options [string range $key 2 end] [lindex $argv [incr index]]
    }
    simlib::corner [dict get $options corner]
    if {[dict get $options out] eq ""} {
        dict set options out [file join $root build noise_split [dict get $options corner]]
    }
    return $options
}

# Run the noise bench through signoff, as the noise row does
proc noisesplit::bench {options} {
    variable root
    set out [file normalize [dict get $options out]]
    set command [list signoff sim signoff/redtow.toml noise \
            --corner [dict get $options corner] --samples 0 --out $out -j 1]
    if {[dict get $options schematic]} {
        lappend command --schematic
    } elseif {![file exists [file join $root build layout core1.gds]]} {
        error "build/layout/core1.gds is missing, so core1 can't run extracted: run make layout first, or pass --schematic"
    }
    puts "running [join $command]"
    flush stdout
    set pwd [pwd]
    cd $root
    try {
        exec {*}$command >@ stdout 2>@ stderr
    } finally {
        cd $pwd
    }
    return $out
}

# Keep every generator's spectrum in a copy of the bench's noise deck
proc noisesplit::patch {text} {
    set lines {}
    set analyses 0
    set writes 0
    foreach line [split $text \n] {
        # One point a summary makes ngspice keep each generator's spectrum
        if {[regexp {^noise\s} $line]} {
            append line " 1"
            incr analyses
        }
        if {$line eq "wrdata noise.dat onoise_spectrum"} {
            lappend lines "wrdata generators.dat onoise_spectrum" "set filetype=ascii" "write generators.raw"
            incr writes
            continue
        }
        lappend lines $line
    }
    if {$analyses != 1 || $writes != 1} {
        error "the noise deck has $analyses noise analyses and $writes spectrum writes, not one each"
    }
    return [join $lines \n]
}

# Rerun the bench's noise deck with every generator's spectrum kept
proc noisesplit::rerun {folder spiceinit} {
    set text [patch [wrdata::filled [file join $folder noise.sp] "noise deck"]]
    set deck [file join $folder generators.sp]
    set fh [open $deck w]
    puts -nonewline $fh $text
    close $fh

    file delete [file join $folder generators.raw] [file join $folder generators.dat]
    set ::env(SPICE_USERINIT_DIR) $spiceinit
    set pwd [pwd]
    cd $folder
    try {
        simlib::run $deck [file join $folder generators.log]
    } finally {
        cd $pwd
    }
    return [file join $folder generators.raw]
}

# Name the commit the split ran on
proc noisesplit::commit {} {
    variable root
    set hash [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append hash " with local changes"
    }
    return $hash
}

proc noisesplit::format1 {value} {
    format %.1f $value
}

# Microvolts to one decimal, or to two digits below 1 uV
proc noisesplit::formatUv {value} {
    format [expr {$value >= 1 ? "%.1f" : "%.2g"}] $value
}

# Write the results as a Markdown page
proc noisesplit::document {path facts lines top} {
    dict with facts {}
    set out {}
    lappend out "# Output noise by block" ""
    lappend out "Generated by tools/noise_split.tcl on commit $commit." ""
    lappend out "The filter's differential output noise from 100 Hz to 500 kHz is split here by the block whose noise generators produce it. The noise bench at $corner chose trim code $code and ran on $netlist. Its deck was then run again with every generator's spectrum kept, and each generator was integrated over the band as the noise row integrates the total. The powers add, because the generators are independent." ""
    lappend out "| Block | Noise (uV rms) | Share of the power (%) | Flicker share of the block (%) |"
    lappend out "|---|---|---|---|"
    foreach line $lines {
        lassign $line title rms share flicker
        lappend out "| $title | [formatUv $rms] | [format1 $share] | [expr {$flicker eq {} ? {} : [format1 $flicker]}] |"
    }
    lappend out ""
    lappend out "Flicker generators give [format1 $flickerShare] % of the total power. The generators sum to [format %.3f $sum] uV against the noise row's [format %.3f $row] uV, a difference of [format %+.2f $difference] %."
    lappend out ""
    lappend out "The X followers are the devices of the X1 and X2 follower sections of the DCVC (XM1A, XM1AS, XR1AS, XM1AB, XR1AB, XM2A, XR2A, XM2AC and their X2 twins). In the extracted core1 they are found by their drain, source or resistor ends on the nets of those sections. The input resistors are the fixture's 100 ohm legs. The servo row holds every device under xdut.xservo, among them its own bias, vb_gen, the OTA, the trim DAC and the replica. Other holds the filter's bias block, the series resistance of the integrating capacitors and the high-ohm ties that signoff adds to floating nets of the extracted core1."
    lappend out ""
    lappend out "The largest generator kinds, each summed over its block, are:" ""
    lappend out "| Block | Generator | Noise (uV rms) | Share of the power (%) |"
    lappend out "|---|---|---|---|"
    foreach row $top {
        lassign $row label suffix power
        lappend out "| $label | $suffix | [formatUv [uv $power]] | [format1 [percent $power $total]] |"
    }
    lappend out ""
    lappend out "Run it again with `make noise-split`, or `make noise-split CORNER=tt` at another corner."
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
}

proc noisesplit::main {argv} {
    variable root
    set options [setup $argv]
    set corner [dict get $options corner]
    set commit [commit]

    # Run the bench, or take a run given
    if {[dict get $options run] ne ""} {
        set out [file normalize [dict get $options run]]
        puts "taking the run in $out"
    } else {
        set out [bench $options]
    }
    set folder [file join $out spec noise $corner]
    set log [wrdata::filled [file join $folder command.log] "noise bench log"]
    set values [simlib::values $log]
    foreach name {code noise_uv} {
        if {![dict exists $values $name]} {
            error "the noise bench log in $folder printed no $name"
        }
    }
    set code [dict get $values code]
    set row [dict get $values noise_uv]

    # Read the netlist the bench simulated
    set text [wrdata::filled [file join $folder cells_once.spice] "bench netlist"]
    set roles [roles $text]
    set extracted [expr {"dcvc" ni [dict values [dict get $roles core1]]}]
    set netlist [expr {$extracted ? "the extracted core1 with schematic DCVC2, quads and servo" : "the schematic core1 and the rest on schematic transistors"}]
    puts "netlist: $netlist"

    # Rerun the deck with the generators kept
    puts "rerunning the noise deck with every generator kept"
    flush stdout
    set raw [rerun $folder [file join $out spice]]
    set rerun [noise::integrate [file join $folder generators.dat]]
    set bench [noise::integrate [file join $folder noise.dat]]
    if {abs($rerun - $bench) > 1e-6 * $bench} {
        error "the rerun gives [format %.4f $rerun] uV and the bench [format %.4f $bench] uV, so the rerun is not the bench's circuit"
    }

    # Integrate and group
    puts "reading $raw"
    flush stdout
    lassign [readRaw $raw] names columns
    lassign [generators $names $columns] total found
    puts "integrating [llength $found] generators from 100 Hz to 500 kHz"
    flush stdout
    set rows [powers $found]
    set sums [tally $rows $roles]
    check $sums
    set lines [table $sums]

    set sum [uv [dict get $sums total]]
    set difference [expr {100.0 * ($sum - $row) / $row}]
    set flickerShare [percent [dict get $sums flicker] [dict get $sums total]]

    # Print the table
    puts "\noutput noise by block at $corner, trim code $code, 100 Hz to 500 kHz:"
    set format "%-22s %10s %8s %10s"
    puts [format $format block uV share% flicker%]
    foreach line $lines {
        lassign $line title rms share flicker
        puts [format $format $title [formatUv $rms] [format1 $share] [expr {$flicker eq {} ? {} : [format1 $flicker]}]]
    }
    puts [format "flicker share of the total: %.1f %%" $flickerShare]
    puts [format "sum of generators %.3f uV, noise row %.3f uV, difference %+.2f %%" $sum $row $difference]

    # Stop on a sum that does not match the noise row
    if {abs($difference) > 3.0} {
        error "the generators sum to [format %.3f $sum] uV, more than 3 % from the noise row's $row uV"
    }

    set top [largest [kinds $rows $roles] 10]
    set facts [dict create commit $commit corner $corner code $code netlist $netlist \
            flickerShare $flickerShare sum $sum row $row difference $difference total [dict get $sums total]]
    document [dict get $options doc] $facts $lines $top
    puts "wrote [dict get $options doc]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {noisesplit::main $::argv} message]} {
        puts stderr "noise_split: $message"
        exit 1
    }
}
