# Simulation helpers

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval simlib {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read the limits file, the project's copy unless a path is given
proc simlib::limitsText {path what} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff redtow.limits.toml]
    }
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return [list $path $text]
}

# Read the corners of the limits file
proc simlib::corners {{path ""}} {
    lassign [limitsText $path "corner table"] path text
    set corners [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {
                dict set corners [dict get $current name] $current
            }
            set current [expr {$line eq {[[corner]]} ? [dict create res typ cap typ hbt typ] : ""}]
            continue
        }
        if {$current eq "" || ![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            continue
        }
        if {$key eq "params"} {
            foreach {- name number} [regexp -all -inline {(\w+)\s*=\s*([-0-9.eE+]+)} $value] {
                dict set current param.$name $number
            }
        } else {
            dict set current $key [string trim $value {"}]
        }
    }
    if {$current ne ""} {
        dict set corners [dict get $current name] $current
    }
    return $corners
}

# Read the specification rows of the limits file as a list of dicts
# Every line must be a table header, a key = value pair, a comment or blank, so a garbled file fails.
proc simlib::limits {{path ""}} {
    lassign [limitsText $path "limits file"] path text
    set rows {}
    set current ""
    set number 0
    foreach line [concat [split $text \n] {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> table]} {
            if {$current ne ""} {
                lappend rows [row $current $path]
            }
            set current [expr {$table eq "spec" ? [dict create line $number] : ""}]
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S.*)$} $line -> key value]} {
            error "$path line $number is not a table or 'key = value': '$line'"
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp {^"([^"]*)"$} $value -> word]} {
            set value $word
        } elseif {[regexp {^\[(.*)\]$} $value -> items]} {
            set value [lmap item [split $items ,] {string trim [string trim $item] {"}}]
        } elseif {$value in {true false}} {
            set value [expr {$value eq "true"}]
        } elseif {![string is double -strict $value]} {
            error "$path line $number has a value that is not a string, list, truth or number: '$line'"
        }
        dict set current $key $value
    }
    if {![llength $rows]} {
        error "$path holds no \[\[spec\]\] row"
    }
    return $rows
}

proc simlib::row {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "$path has a \[\[spec\]\] row without $key at line [dict get $row line]"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "$path row [dict get $row name] has neither min nor max"
    }
    foreach key {min max} {
        if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
            error "$path row [dict get $row name] has $key '[dict get $row $key]', not a number"
        }
    }
    return $row
}

proc simlib::corner {name} {
    set corners [corners]
    if {![dict exists $corners $name]} {
        error "unknown corner '$name': valid corners are [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Model cards of one corner, as signoff loads them
proc simlib::models {corner {mismatch 0}} {
    set folder $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end \
            RES res_[dict get $corner res]$end CAP cap_[dict get $corner cap]$end \
            HBT hbt_[dict get $corner hbt]$end DIO dio_$diode] {
        lappend lines ".lib $folder/corner$file.lib $section"
    }
    lappend lines ".include $folder/sg13g2_bondpad.lib"
    return $lines
}

# Header of a standalone deck: models, temperature and corner parameters
proc simlib::header {corner {seed ""}} {
    set lines [models $corner [expr {$seed ne ""}]]
    lappend lines ".option seed=[expr {$seed eq {} ? 1 : $seed}]"
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    dict for {key value} $corner {
        if {[string match param.* $key]} {
            lappend lines ".param [string range $key 6 end]=$value"
        }
    }
    return [join $lines \n]\n
}

# Write the start-up file that loads the kit's compact models
proc simlib::spiceinit {folder} {
    file mkdir $folder
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob -nocomplain $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
        lappend lines "osdi $path"
    }
    set fh [open [file join $folder .spiceinit] w]
    puts $fh [join $lines \n]
    close $fh
    return $folder
}

# Tell whether a name matches any of a list of glob patterns
proc simlib::matches {name patterns} {
    foreach pattern $patterns {
        if {[string match $pattern $name]} {
            return 1
        }
    }
    return 0
}

# Read the node voltages of a 'print all' of an operating point as a name and value list.
# Device-internal nodes and branch currents (names with '#') can't be set and are left out,
# and so are the nodes that match a glob pattern of skip.
proc simlib::voltages {printed {skip {}}} {
    set text [wrdata::filled $printed "operating point"]
    set found {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^\s*(\S+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            error "operating point $printed has a line that is not 'name = value': '$line'"
        }
        if {[string first # $name] >= 0} {
            continue
        }
        if {[matches $name $skip]} {
            continue
        }
        if {![regexp {^[A-Za-z0-9_.]+$} $name]} {
            error "operating point $printed names a node '$name' that a .nodeset can't take"
        }
        lappend found $name $value
    }
    if {![llength $found]} {
        error "operating point $printed holds no node voltage"
    }
    return $found
}

# Turn the 'print all' of an operating point into .nodeset lines for the next decks
proc simlib::nodesets {printed deck {skip {}}} {
    set lines [list "* Generated by simlib::nodesets from $printed: the operating point of the seed run"]
    foreach {name value} [voltages $printed $skip] {
        lappend lines ".nodeset v($name)=$value"
    }
    set fh [open $deck w]
    puts $fh [join $lines \n]
    close $fh
    return [expr {[llength $lines] - 1}]
}

# Run one deck in batch mode and return its log
proc simlib::run {deck log} {
    variable root
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set ::env(SPICE_USERINIT_DIR) [spiceinit [file join $root build spice]]
    }
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set fh [open $log]
    set text [read $fh]
    close $fh
    set errors [regexp -all -inline -line {^.*(?:Error|ERROR|Fatal|Timestep too small|simulation\(s\) aborted|Unable to open).*$} $text]
    if {[llength $errors]} {
        error "ngspice failed on $deck: [lindex $errors 0] (see $log)"
    }
    if {$status && ![regexp {ngspice.*done} $text]} {
        error "ngspice exited with an error on $deck: $message (see $log)"
    }
    return $text
}

# Collect the lines 'name = number' that a run printed
proc simlib::values {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        } elseif {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+(?:at|from|with|targ)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    return $found
}

# Read the last point of an ASCII raw file as a list of name, type and value
# what names the file in errors; with one set, a file of more than one point fails.
proc simlib::lastPoint {path what {one 0}} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set count ""
    set points ""
    set names {}
    set values {}
    set section head
    foreach line $lines {
        switch -- $section {
            head {
                regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count
                if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points] && $one && $points != 1} {
                    error "$path holds $points points, not one operating point"
                }
                if {[string trim $line] eq "Variables:"} {
                    set section names
                }
            }
            names {
                if {[string trim $line] eq "Values:"} {
                    set section values
                    continue
                }
                if {[llength $line] != 3} {
                    error "$path has a garbled variable line '$line'"
                }
                lappend names [lindex $line 1] [lindex $line 2]
            }
            values {
                lappend values {*}$line
            }
        }
    }
    if {$count eq "" || $points eq "" || $section ne "values"} {
        error "$path is not an ASCII raw file"
    }
    if {$points < 1} {
        error "$path holds no point"
    }
    if {[llength $names] != 2 * $count || [llength $values] != $points * ($count + 1)} {
        error "$path lists [expr {[llength $names] / 2}] names and [llength $values] values\
            for $count variables at $points points"
    }
    set result {}
    foreach {name type} $names value [lrange $values end-[expr {$count - 1}] end] {
        if {![string is double -strict $value]} {
            error "$path has a garbled value '$value' for $name"
        }
        lappend result $name $type $value
    }
    return $result
}

# Turn an ASCII raw file of one operating point into .nodeset lines for the nodes that match a pattern
# and none of the skip patterns
# Device-internal nodes (names with #) and branch currents are left out, because a nodeset can't reach them.
proc simlib::hints {path patterns {skip {}}} {
    set found {}
    foreach {name type value} [lastPoint $path "operating point" 1] {
        if {$type ne "voltage" || ![regexp {^v\((.+)\)$} $name -> node] || [string match *#* $node]} {
            continue
        }
        if {[matches $node $skip]} {
            continue
        }
        foreach pattern $patterns {
            if {[string match $pattern $node]} {
                lappend found ".nodeset $name=$value"
                break
            }
        }
    }
    if {![llength $found]} {
        error "$path holds no node voltage that matches $patterns"
    }
    return $found
}

# Take the corner, run folder, header and cells from sign-off, or make them for a run outside it
proc simlib::setup {options folder} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        dict set options header $::env(SIGNOFF_HEADER)
        dict set options netlist $::env(SIGNOFF_NETLIST)
        dict set options dir $::env(SIGNOFF_DIR)
        dict set options corner $::env(SIGNOFF_CORNER)
        return $options
    }
    if {[dict get $options corner] eq ""} {
        dict set options corner tt
    }
    set corner [corner [dict get $options corner]]
    if {[dict get $options dir] eq ""} {
        dict set options dir [file join $root build $folder [dict get $options corner]]
    }
    dict set options dir [file normalize [dict get $options dir]]
    file mkdir [dict get $options dir]
    set header [file join [dict get $options dir] header.spice]
    set fh [open $header w]
    puts -nonewline $fh [header $corner [dict get $options seed]]
    close $fh
    dict set options header $header
    dict set options netlist ""
    return $options
}

# Keep the first definition of each subcircuit and drop later copies that are the same.
# signoff writes a parent cell's children with it and again as cells of their own, and
# ngspice warns of each copy; a later copy that differs is an error, because ngspice
# would simulate the first one without a word.
proc simlib::once {text} {
    set kept {}
    set seen [dict create]
    set inside ""
    set block {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$inside eq ""} {
            if {$first eq ".subckt"} {
                if {[llength $words] < 2} {
                    error "line $number has a .subckt with no name"
                }
                set inside [string tolower [lindex $words 1]]
                set block [list $line]
            } elseif {$first eq ".ends"} {
                error "line $number has an .ends outside any .subckt"
            } else {
                lappend kept $line
            }
            continue
        }
        lappend block $line
        if {$first eq ".subckt"} {
            error "line $number opens .subckt [lindex $words 1] inside $inside"
        }
        if {$first ne ".ends"} {
            continue
        }
        set body [string tolower [join [lmap row $block {join [regexp -all -inline {\S+} $row]}] \n]]
        if {![dict exists $seen $inside]} {
            dict set seen $inside $body
            lappend kept {*}$block
        } elseif {[dict get $seen $inside] ne $body} {
            error "subcircuit $inside is defined twice, in different ways"
        }
        set inside ""
    }
    if {$inside ne ""} {
        error ".subckt $inside has no .ends"
    }
    return [join $kept \n]
}

package provide simlib 1.0
