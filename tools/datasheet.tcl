# Datasheet generator

package require json
package require csv
package require sha256
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable netlists {layout extracted schematic schematic model model}
}

proc datasheet::slurp {path what} {
    wrdata::slurp $path $what
}

# Fail unless a record holds every key
proc datasheet::require {record path keys} {
    foreach key $keys {
        if {![dict exists $record $key]} {
            error "$path records no $key"
        }
    }
}

# Split a Markdown table line into its cells, keeping escaped bars
proc datasheet::cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|" || [string length $line] < 2} {
        return -code error "not a table line"
    }
    set cells {}
    set cell ""
    set escaped 0
    foreach char [split [string range $line 1 end] ""] {
        if {$escaped} {
            append cell $char
            set escaped 0
        } elseif {$char eq "\\"} {
            append cell $char
            set escaped 1
        } elseif {$char eq "|"} {
            lappend cells [string trim $cell]
            set cell ""
        } else {
            append cell $char
        }
    }
    if {[string trim $cell] ne ""} {
        return -code error "text after the last bar"
    }
    return $cells
}

# Read the sign-off table as a list of row dicts
proc datasheet::table {path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set rows {}
    set number 0
    foreach line [split [slurp $path "sign-off table"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {cells $line} cells]} {
            error "$path line $number: $cells: '$line'"
        }
        if {$number == 1} {
            if {$cells ne $header} {
                error "$path line 1: expected the header '$header', got '$cells'"
            }
            continue
        }
        if {$number == 2} {
            if {![regexp {^(\|-+)+\|$} [string trim $line]]} {
                error "$path line 2: expected the header rule, got '$line'"
            }
            continue
        }
        if {[llength $cells] != [llength $header]} {
            error "$path line $number: [llength $cells] cells where [llength $header] belong: '$line'"
        }
        set row [dict create line $number]
        foreach key $header value $cells {
            dict set row [string tolower $key] $value
        }
        if {[dict get $row row] eq ""} {
            error "$path line $number: the row has no name"
        }
        set worst [dict get $row worst]
        if {$worst ne "" && ![string is double -strict $worst]} {
            error "$path line $number: worst figure '$worst' is not a number"
        }
        lappend rows $row
    }
    if {$rows eq ""} {
        error "$path holds no rows"
    }
    return $rows
}

# Collect the netlists behind each row of values.csv
proc datasheet::values {path} {
    variable netlists
    set header {row where value unit netlist}
    set found [dict create]
    set number 0
    foreach line [split [slurp $path "sign-off values"] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![csv::iscomplete $line]} {
            error "$path line $number: unterminated quote: '$line'"
        }
        set fields [csv::split $line]
        if {$number == 1} {
            if {$fields ne $header} {
                error "$path line 1: expected the header '[join $header ,]', got '$line'"
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path line $number: [llength $fields] fields where [llength $header] belong: '$line'"
        }
        lassign $fields name where value unit netlist
        if {![regexp {^\w+$} $name]} {
            error "$path line $number: '$name' is not a row name"
        }
        if {![string is double -strict $value]} {
            error "$path line $number: value '$value' is not a number"
        }
        if {![dict exists $netlists $netlist]} {
            error "$path line $number: unknown netlist '$netlist' (expected one of [join [dict keys $netlists] {, }])"
        }
        set source [dict get $netlists $netlist]
        if {![dict exists $found $name] || $source ni [dict get $found $name]} {
            dict lappend found $name $source
        }
    }
    if {$number < 2} {
        error "$path holds no values"
    }
    return $found
}

# Read the corners and spec rows of a configuration and the files it includes
proc datasheet::configuration {path {base ""}} {
    variable root
    if {$base eq ""} {
        set base $root
    }
    set result [dict create corners {} specs {}]
    set section ""
    set entry {}
    set number 0
    foreach line [concat [split [slurp $path configuration] \n] {{[end]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$section in {corner spec} && $entry ne ""} {
                dict lappend result ${section}s $entry
            }
            set section [string trim $line {[]}]
            set entry [dict create]
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        if {$section eq "" && $key eq "include"} {
            set included [configuration [file join $base $value] $base]
            dict set result corners [concat [dict get $included corners] [dict get $result corners]]
            dict set result specs [concat [dict get $included specs] [dict get $result specs]]
        } elseif {$section in {corner spec}} {
            dict set entry $key $value
        }
    }
    return $result
}

# Read report.json
proc datasheet::report {path} {
    set text [slurp $path "sign-off report"]
    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    require $report $path {version name verdict}
    return $report
}

# Tell from each bench's cells which netlist it simulated
proc datasheet::netlists {run} {
    set found [dict create]
    foreach folder [lsort [glob -nocomplain -types d -directory [file join $run spec] *]] {
        set cells [glob -nocomplain -directory $folder */cells.spice]
        if {$cells eq ""} {
            continue
        }
        set extracted {}
        foreach path $cells {
            foreach {- cell} [regexp -all -inline -line {^\* (\w+), extracted by} [slurp $path cells]] {
                if {$cell ni $extracted} {
                    lappend extracted $cell
                }
            }
        }
        dict set found [file tail $folder] [expr {$extracted eq "" ? "schematic" : "extracted [join [lsort $extracted] { and }]"}]
    }
    return $found
}

# Read the key = value lines of doc/plots.txt
proc datasheet::plots {path} {
    if {![file exists $path]} {
        error "plot record $path is missing; run make plots"
    }
    set record [dict create]
    foreach line [split [slurp $path "plot record"] \n] {
        if {[regexp {^([\w ]+?)\s*=\s*(.*)$} $line -> key value]} {
            dict set record $key $value
        }
    }
    require $record $path {command commit files}
    return $record
}

# Take the description and the pin table from README.md
proc datasheet::readme {path} {
    set sections [dict create]
    set heading ""
    foreach line [split [slurp $path README] \n] {
        if {[regexp {^#{1,2} (.+)$} $line -> title]} {
            set heading [expr {[string match "# *" $line] ? "" : $title}]
            continue
        }
        dict append sections $heading "$line\n"
    }
    foreach {key what} {"" description Pins "Pins section"} {
        if {![dict exists $sections $key] || [string trim [dict get $sections $key]] eq ""} {
            error "$path has no $what"
        }
    }
    set pins [string trim [dict get $sections Pins]]
    if {![string match "| *" $pins]} {
        error "$path: the Pins section does not hold a table"
    }
    list [string trim [dict get $sections ""]] $pins
}

# Hash a blob of the repository, once
proc datasheet::blobHash {id} {
    variable root
    variable hashes
    if {![info exists hashes($id)]} {
        set pipe [open |[list git -C $root cat-file blob $id]]
        fconfigure $pipe -translation binary
        set hashes($id) [sha2::sha256 -hex [read $pipe]]
        close $pipe
    }
    return $hashes($id)
}

# Find the newest span of commits whose files match the run's recorded inputs
# Inputs under build/ are generated from tracked files, so they are left out.
proc datasheet::commitSpan {inputs {depth 200}} {
    variable root
    set wanted [dict create]
    dict for {path hash} $inputs {
        set parts {}
        foreach part [split $path /] {
            if {$part eq ".."} {
                set parts [lrange $parts 0 end-1]
            } elseif {$part ni {. ""}} {
                lappend parts $part
            }
        }
        if {[lindex $parts 0] ne "build"} {
            dict set wanted [join $parts /] [string tolower $hash]
        }
    }
    if {[dict size $wanted] == 0} {
        return {}
    }

    # Walk back from HEAD until the first matching span ends
    set span {}
    foreach commit [exec git -C $root rev-list --max-count=$depth HEAD] {
        set blobs [dict create]
        foreach line [split [exec git -C $root ls-tree -r $commit -- {*}[dict keys $wanted]] \n] {
            if {[regexp {^\d+ blob ([0-9a-f]+)\t(.+)$} $line -> id path]} {
                dict set blobs $path $id
            }
        }
        set match 1
        dict for {path hash} $wanted {
            if {![dict exists $blobs $path] || [blobHash [dict get $blobs $path]] ne $hash} {
                set match 0
                break
            }
        }
        if {$match} {
            lappend span $commit
        } elseif {$span ne ""} {
            break
        }
    }
    if {$span eq ""} {
        return {}
    }
    set short [lmap commit [list [lindex $span end] [lindex $span 0]] {exec git -C $root rev-parse --short $commit}]
    return [dict create oldest [lindex $short 0] newest [lindex $short 1] files [dict size $wanted]]
}

# Name the run behind the figures
proc datasheet::runName {report} {
    variable root
    set head [exec git -C $root rev-parse --short HEAD]
    set inputs [expr {[dict exists $report inputs] ? [dict get $report inputs] : {}}]
    set span [commitSpan $inputs]
    set command "`signoff run signoff/[dict get $report name].toml` (signoff [dict get $report version])"
    set verdict "It ended in SIGNOFF [dict get $report verdict]."
    if {$span eq ""} {
        set why [expr {[dict size $inputs] ? "its recorded inputs match none of the last 200 commits" : "it records no inputs"}]
        return [dict create label "a run read at $head" \
            text "The figures below come from the last run of $command in this folder. It cannot be tied to a commit, because $why, so it is named by the commit checked out when this file was made, $head. $verdict"]
    }
    dict with span {}
    if {$oldest eq $newest} {
        set label "commit $newest"
        set text "The figures below come from the run of $command whose $files recorded input files match commit $newest."
    } else {
        set label "commits $oldest to $newest"
        set text "The figures below come from the run of $command whose $files recorded input files are the same in every commit from $oldest to $newest."
    }
    append text " $verdict"
    if {$newest ne $head} {
        append text " HEAD ($head) has changed some of those files since, so run sign-off again before you rely on the table."
    }
    return [dict create label $label text $text]
}

# Map the sign-off status to the datasheet's words
proc datasheet::status {text} {
    set stretch [regsub {\s*\(stretch\)$} $text "" text]
    set hint ""
    if {[regexp {^(.*?) on the (schematic|layout|extracted layout|model)$} $text -> text netlist]} {
        set hint [expr {$netlist eq "schematic" ? "schematic" : $netlist eq "model" ? "model" : "extracted"}]
    }
    if {$text ni {met missed {not measured}}} {
        return -code error "unknown status '$text'"
    }
    list $text $stretch $hint
}

# Join the table with the row names, sources and the report's verdicts
proc datasheet::rows {table specs values benches report} {
    set names [dict create]
    foreach spec $specs {
        set label [expr {[dict exists $spec about] ? [dict get $spec about] : [dict get $spec name]}]
        dict set names [string map {| \\|} $label] $spec
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    set items [dict create]
    if {[dict exists $report checks spec items]} {
        foreach item [dict get $report checks spec items] {
            dict set items [dict get $item name] $item
        }
    }

    set result {}
    foreach row $table {
        set label [dict get $row row]
        if {![dict exists $names $label]} {
            error "table row '$label' (line [dict get $row line]) matches no \[\[spec\]\] of the configuration"
        }
        set spec [dict get $names $label]
        set key [dict get $spec name]
        if {[catch {status [dict get $row status]} parts]} {
            error "table row $key: $parts"
        }
        lassign $parts state stretch hint

        # Check the worst figure against the report of the same run
        set worst [dict get $row worst]
        if {$worst ne "" && [dict exists $figures spec.$key]} {
            set recorded [dict get $figures spec.$key]
            if {abs($recorded - $worst) > 1e-3 * max(abs($recorded), 1e-12)} {
                error "table row $key gives $worst but report.json records $recorded, so the table comes from another run"
            }
        }

        # Take the source from the bench's own cells, then from values.csv
        set bench [lindex [split [dict get $spec figure] .] 0]
        set listed [expr {[dict exists $values $key] ? [dict get $values $key] : {}}]
        if {"extracted" in $listed} {
            set source extracted
        } elseif {[dict exists $benches $bench]} {
            set source [dict get $benches $bench]
        } elseif {$listed ne ""} {
            set source [join $listed " and "]
        } else {
            set source $hint
        }
        if {$state eq "not measured"} {
            set source ""
        } elseif {$source eq ""} {
            error "table row $key has a figure but neither its bench's cells nor values.csv name a netlist"
        }

        set item [expr {[dict exists $items $key] ? [dict get $items $key] : {}}]
        lappend result [dict create name $key about $label limit [dict get $row limit] \
            worst $worst unit [dict get $row unit] where [dict get $row where] \
            source $source state $state stretch $stretch \
            verdict [expr {[dict exists $item status] ? [dict get $item status] : ""}] \
            detail [expr {[dict exists $item text] ? [dict get $item text] : ""}] \
            reason [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]]
    }
    return $result
}

# Write the performance table
proc datasheet::tableText {rows} {
    set lines [list "| Row | Description | Limit | Worst | Unit | Corner | Source | Status |" "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            set shown [expr {$stretch ? "$state (stretch)" : $state}]
            lappend lines "| $name | $about | $limit | $worst | $unit | $where | $source | $shown |"
        }
    }
    join $lines \n
}

# List the rows that are not met, with the run's words and the pending reason
proc datasheet::openText {rows} {
    set lines {}
    foreach row $rows {
        dict with row {
            if {$state eq "met" || $stretch} {
                continue
            }
            set line "- $name is $state"
            if {$detail ne ""} {
                append line ". The run reports: $detail"
            }
            if {$reason eq ""} {
                append line ". It is not listed in signoff/pending, so the run fails on it."
            } else {
                append line ". It is listed in signoff/pending: $reason."
            }
            lappend lines $line
        }
    }
    if {$lines eq ""} {
        return "Every binding row is met."
    }
    return "These binding rows are not met in this run:\n\n[join $lines \n]"
}

proc datasheet::cornerText {corners} {
    set lines {}
    foreach corner $corners {
        set passives {}
        foreach key {res cap hbt} {
            lappend passives [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
        }
        lappend lines "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [join $passives {, }] |"
    }
    join $lines \n
}

proc datasheet::plotsText {record doc} {
    set files [lmap path [dict get $record files] {file tail $path}]
    foreach name $files {
        if {![file exists [file join $doc $name]]} {
            error "plot [file join $doc $name] is missing; run make plots"
        }
    }
    return "The curves are generated files. `[dict get $record command]` ran tools/bench.tcl sim at every corner on commit [dict get $record commit], with schematic transistors and the trim code that each corner's search chose at 27 C and 3.3 V, and tools/plots.tcl drew [join [lrange $files 0 end-1] {, }][expr {[llength $files] > 1 ? { and } : {}}][lindex $files end] from those runs with gnuplot. doc/plots.txt records the runs."
}

# Read the trim map's CSV: the run that made it, the held-code lines and the sweep rows
proc datasheet::trimMap {path} {
    set lines [split [string trim [slurp $path "trim map"]] \n]
    if {![regexp {^# Generated by make trim-map .* at commit (\w+)$} [lindex $lines 0] -> commit]} {
        error "trim map $path does not start with the line that names its run"
    }
    set sigma ""
    set held {}
    set rows {}
    set header 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {offset sigma ([0-9.]+) mV} $line -> value]} {
            set sigma $value
        } elseif {[regexp {^#\s+(\w+) ([-+]\d+) sigma: code (\d+), f0 ([0-9.]+) kHz at 27 C, ([0-9.]+) at -40 C, ([0-9.]+) at 105 C, (.+)$} $line -> corner offset code f27 fcold fhot verdict]} {
            lappend held [list $corner $offset $code $f27 $fcold $fhot $verdict]
        } elseif {[string match #* $line]} {
            continue
        } elseif {$line eq "corner,temp_c,offset_mv,code,f0_khz,status"} {
            set header 1
        } elseif {$header && [regexp {^(\w+),(-?\d+),(-?[0-9.]+),(\d+),([0-9.]*),(inside|outside|failed)$} $line -> corner temp offset code f0 status]} {
            lappend rows [list $corner $temp $offset $code $f0 $status]
        } else {
            error "trim map $path has a garbled line '$line'"
        }
    }
    if {$sigma eq "" || ![llength $held] || ![llength $rows]} {
        error "trim map $path lacks its sigma, its held codes or its rows"
    }
    return [dict create commit $commit sigma $sigma held $held rows $rows]
}

# Give the codes inside the window at zero offset, each corner and temperature
proc datasheet::trimInside {rows} {
    set found [dict create]
    foreach row $rows {
        lassign $row corner temp offset code f0 status
        if {$offset != 0} {
            continue
        }
        dict lappend found "$corner $temp" $code $status
    }
    set text {}
    dict for {key list} $found {
        set inside {}
        set failed 0
        foreach {code status} $list {
            if {$status eq "inside"} {
                lappend inside $code
            } elseif {$status eq "failed"} {
                incr failed
            }
        }
        lappend text [list {*}$key [expr {[llength $inside] ? "[lindex $inside 0] to [lindex $inside end]" : "none"}] $failed]
    }
    return $text
}

proc datasheet::trimText {doc} {
    set png [file join $doc trim_map.png]
    set csv [file join $doc trim_map.csv]
    if {!([file exists $png] && [file exists $csv])} {
        return "The trim map has not been run yet, so this datasheet has none. `make trim-map` will make doc/trim_map.png and doc/trim_map.csv."
    }
    set map [trimMap $csv]
    set failed 0
    foreach row [dict get $map rows] {
        incr failed [expr {[lindex $row 5] eq "failed"}]
    }
    set text "The trim map is a generated file from `make trim-map` on commit [dict get $map commit]. It runs the filter with both DCVCs on the Verilog-A model, whose parameters come from the DCVC benches at the same corner and temperature, for every code at every corner at -40, 27 and 105 C. The servo OTA's input offset is swept to 3 sigma either way, with sigma [dict get $map sigma] mV from 30 mismatch samples at tt. Its data are in trim_map.csv. [llength [dict get $map rows]] runs gave [expr {[llength [dict get $map rows]] - $failed}] values and $failed failed.\n\n!\[Trim map\](trim_map.png)\n\n"
    append text "Codes that put f0 inside 95 to 105 kHz at zero offset:\n\n| Corner | Temperature (C) | Codes inside | Failed runs |\n|---|---|---|---|\n"
    foreach entry [trimInside [dict get $map rows]] {
        append text "| [join $entry { | }] |\n"
    }
    append text "\nA production trim chooses the code nearest 100 kHz at 27 C and holds it. On the model, with the code chosen at each corner's own supply:\n\n| Corner | Offset | Code | f0 at 27 C (kHz) | at -40 C | at 105 C | Held code |\n|---|---|---|---|---|---|---|\n"
    foreach entry [dict get $map held] {
        lassign $entry corner offset code f27 fcold fhot verdict
        append text "| $corner | $offset sigma | $code | $f27 | $fcold | $fhot | $verdict |\n"
    }
    return [string trimright $text \n]
}

# Tabulate some rows at every corner from values.csv: rows is a list of name and heading
# A row that prints several values at a corner (one a case) shows the largest, since every such row tabulated here has a maximum.
proc datasheet::perCorner {path corners rows} {
    set found [dict create]
    set number 0
    foreach line [split [slurp $path "sign-off values"] \n] {
        incr number
        if {$number == 1 || [string trim $line] eq ""} {
            continue
        }
        lassign [csv::split $line] name where value
        if {![string is double -strict $value]} {
            error "$path line $number: value '$value' is not a number"
        }
        if {![dict exists $found $name $where] || $value > [dict get $found $name $where]} {
            dict set found $name $where $value
        }
    }
    set text "| Corner |"
    set rule "|---|"
    foreach {name heading} $rows {
        append text " $heading |"
        append rule "---|"
    }
    set lines [list $text $rule]
    foreach corner $corners {
        set corner [dict get $corner name]
        set line "| $corner |"
        foreach {name heading} $rows {
            if {[dict exists $found $name $corner]} {
                append line " [format %.3f [dict get $found $name $corner]] |"
            } else {
                append line " not in this run |"
            }
        }
        lappend lines $line
    }
    join $lines \n
}

# Tabulate the servo bench's operating point at every corner from its logs
# A k loop whose correction rests at a bound has no crossover, and its log says so instead.
proc datasheet::servoPoints {run corners} {
    set names {k va_v vb_v d_v target_v va_ov_v pm_deg k_pm_deg k_ugf_khz}
    set lines [list "| Corner | k | Va (V) | Vb (V) | d (V) | k loop target (V) | Va overdrive (V) | Va servo phase margin (deg) | k loop phase margin (deg) | k loop crossover (kHz) |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set corner [dict get $corner name]
        set path [file join $run spec servo $corner run.log]
        set found [dict create]
        set open ""
        foreach line [split [slurp $path "servo bench log at $corner"] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $names} {
                if {![string is double -strict $value]} {
                    error "$path: $name = '$value' is not a number"
                }
                dict set found $name $value
            } elseif {[regexp {^k loop open: loop gain peaks at (\S+) dB} $line -> peak]} {
                if {![string is double -strict $peak]} {
                    error "$path: k loop peak gain '$peak' is not a number"
                }
                set open $peak
            }
        }
        foreach name [lrange $names 0 6] {
            if {![dict exists $found $name]} {
                error "$path gives no $name"
            }
        }
        set line "| $corner | [format %.2f [dict get $found k]]"
        foreach name {va_v vb_v d_v target_v va_ov_v} {
            append line " | [format %.3f [dict get $found $name]]"
        }
        append line " | [format %.1f [dict get $found pm_deg]]"
        if {[dict exists $found k_pm_deg] && [dict exists $found k_ugf_khz] && $open eq ""} {
            append line " | [format %.1f [dict get $found k_pm_deg]] | [format %.1f [dict get $found k_ugf_khz]] |"
        } elseif {$open ne "" && ![dict exists $found k_pm_deg]} {
            append line " | open, loop gain at most [format %.1f $open] dB | none |"
        } else {
            error "$path gives neither a k loop phase margin nor an open k loop"
        }
        lappend lines $line
    }
    join $lines \n
}

# Quote the first table of a generated document with the commit it names
proc datasheet::generatedTable {path what} {
    set lines [split [slurp $path $what] \n]
    set title ""
    set source ""
    set table {}
    foreach line $lines {
        if {$title eq "" && [regexp {^# (.+)$} $line -> heading]} {
            set title [string trim $heading]
        } elseif {$source eq "" && [regexp {^Generated by (.+) on commit ([0-9a-f]{7,40})\.$} $line -> tool commit]} {
            set source [list $tool $commit]
        } elseif {[string index [string trim $line] 0] eq "|"} {
            lappend table [string trim $line]
        } elseif {[llength $table] > 0} {
            break
        }
    }
    if {$title eq ""} {
        error "$path has no title"
    }
    if {$source eq ""} {
        error "$path does not name the tool and commit that generated it"
    }
    if {[llength $table] < 3} {
        error "$path holds no table"
    }
    lassign $source tool commit
    return "The table below comes from the document \"$title\", which $tool generated on commit $commit.\n\n[join $table \n]"
}

# Describe core1's drawn area from its own sign-off run
proc datasheet::layoutText {run} {
    set report [report [file join $run report.json]]
    if {[dict get $report name] ne "core1"} {
        error "[file join $run report.json] is a run of [dict get $report name], not core1"
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]
    if {![dict exists $figures core1.area_um2]} {
        error "[file join $run report.json] gives no core1.area_um2"
    }
    set area [dict get $figures core1.area_um2]
    if {![string is double -strict $area] || $area <= 0} {
        error "[file join $run report.json] gives a core1.area_um2 of '$area'"
    }
    # The run records its GDS, which no commit holds, so it is named by the commit read
    variable root
    set head [exec git -C $root rev-parse --short HEAD]
    set text "core1 covers [format %.0f $area] um2 ([format %.3f [expr {$area / 1e6}]] mm2), as the LVS check of `signoff run signoff/core1.toml` gives it in the last run of that configuration, read at commit $head"
    append text ", which ended in SIGNOFF [dict get $report verdict]."
    return $text
}

proc datasheet::generate {options} {
    dict with options {}
    set report [report [file join $run report.json]]
    set table [table [file join $run spec table.md]]
    set values [values [file join $run spec values.csv]]
    set config [configuration $configuration $base]
    set rows [rows $table [dict get $config specs] $values [netlists $run] $report]
    lassign [readme $readmeFile] description pins
    set identity [runName $report]

    set text [slurp $template "datasheet template"]
    set fills [list @DESCRIPTION@ $description @PINS@ $pins @RUN@ [dict get $identity text] \
        @CORNERS@ [cornerText [dict get $config corners]] @TABLE@ [tableText $rows] \
        @OPEN@ [openText $rows] @PLOTS@ [plotsText [plots [file join $doc plots.txt]] $doc] \
        @TRIM@ [trimText $doc] @LAYOUT@ [layoutText $layout] \
        @SERVO@ [servoPoints $run [dict get $config corners]] \
        @NOISESPLIT@ [generatedTable [file join $doc noise_split.md] "noise split"] \
        @SWING@ [generatedTable [file join $doc swing.md] "swing record"] \
        @SUPPLY@ [perCorner [file join $run spec values.csv] [dict get $config corners] \
            {idd_corners "Supply current (mA)" oxide_v "Largest gate oxide voltage, settled (V)" \
            oxide_v_noref "The same with vref absent (V)"}] \
        @LOOPS@ [perCorner [file join $run spec values.csv] [dict get $config corners] \
            {xcm1_pm "DCVC1 X return (deg)" xcm2_pm "DCVC2 X return (deg)" \
            refbuf_p_pm "1.3 V tap buffer (deg)" refbuf_n_pm "1.1 V tap buffer (deg)" \
            vbreg_step "Vb regulator step overshoot (%)"}] \
        @POWERDOWN@ [perCorner [file join $run spec values.csv] [dict get $config corners] \
            {idd_pd "Current from vdd, vref and vcm (uA)" out_pd "Outputs above vss (mV)" \
            oxide_pd "Largest gate oxide voltage (V)" wake "Wake, worse case (us)"}]]
    foreach {marker value} $fills {
        if {[string first $marker $text] < 0} {
            error "template $template has no $marker"
        }
    }
    set text [string map $fills $text]
    if {[regexp {@[A-Z]+@} $text marker]} {
        error "template $template leaves $marker unfilled"
    }
    set note "<!-- Generated by make datasheet (tools/datasheet.tcl) from doc/datasheet.md.in, README.md and the sign-off run of [dict get $identity label]. Edit those, not this file. -->"
    return "$note\n$text"
}

proc datasheet::main {argv} {
    variable root
    set options [dict create run [file join $root build signoff redtow] \
        layout [file join $root build signoff core1] \
        out [file join $root doc datasheet.md] \
        configuration [file join $root signoff redtow.toml] base $root \
        readmeFile [file join $root README.md] \
        template [file join $root doc datasheet.md.in] doc [file join $root doc]]
    foreach {key value} $argv {
        switch -- $key {
            --run { dict set options run [file normalize $value] }
            --layout { dict set options layout [file normalize $value] }
            --out { dict set options out [file normalize $value] }
            default { error "usage: datasheet.tcl ?--run FOLDER? ?--layout FOLDER? ?--out FILE?" }
        }
    }
    puts "datasheet: reading [dict get $options run]"
    set text [generate $options]
    set fh [open [dict get $options out] w]
    puts -nonewline $fh $text
    close $fh
    puts "datasheet: wrote [dict get $options out]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
