# Datasheet generator tests

package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
set scratch [file join $root build tcl datasheet]
source [file join $root tools datasheet.tcl]

set tclsh [info nameofexecutable]
set script [file join $root tools datasheet.tcl]

# Build the case run: the committed run folder, with each corner's servo bench log from its text case
set caseRun [file join $root build tcl datasheet_case redtow]
file delete -force [file dirname $caseRun]
file mkdir [file dirname $caseRun]
file copy [file join $cases redtow] $caseRun
foreach corner {tt ss} {
    file mkdir [file join $caseRun spec servo $corner]
    file copy [file join $cases servo_$corner.txt] [file join $caseRun spec servo $corner run.log]
}

# Copy the case run into a fresh scratch folder
proc scratchRun {} {
    global cases scratch caseRun
    file delete -force $scratch
    file mkdir $scratch
    file copy $caseRun [file join $scratch redtow]
    file copy [file join $cases doc] [file join $scratch doc]
    return [file join $scratch redtow]
}

# Replace one line of a scratch file
proc rewrite {path pattern replacement} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set count [regsub -line $pattern $text $replacement text]
    if {$count != 1} {
        error "pattern '$pattern' matched $count lines of $path"
    }
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

# Generate from a run folder with the case configuration
proc generate {run {doc ""}} {
    global root cases scratch
    if {$doc eq ""} {
        set doc [file join $cases doc]
    }
    datasheet::generate [dict create run $run doc $doc base $root layout [file join $cases core1] \
        configuration [file join $cases redtow.toml] \
        readmeFile [file join $root README.md] \
        template [file join $root doc datasheet.md.in]]
}

# Rows of the case run
proc caseRows {} {
    global root cases caseRun
    set run $caseRun
    set config [datasheet::configuration [file join $cases redtow.toml] $root]
    datasheet::rows [datasheet::table [file join $run spec table.md]] [dict get $config specs] \
        [datasheet::values [file join $run spec values.csv]] [datasheet::netlists $run] \
        [datasheet::report [file join $run report.json]]
}

proc row {name} {
    foreach row [caseRows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc pick {row args} {
    lmap key $args {dict get $row $key}
}

# Run the command-line entry
proc command {args} {
    global tclsh script
    set status [catch {exec $tclsh $script {*}$args 2>@1} output]
    list $status $output
}

test datasheet-1.1 {table rows in their order} -body {
    lmap row [datasheet::table [file join $caseRun spec table.md]] {dict get $row unit}
} -result {kHz dB dBc mV uV dB}

test datasheet-1.2 {escaped bars stay in a cell} -body {
    dict get [lindex [datasheet::table [file join $caseRun spec table.md]] 1] row
} -result {\|H\| at the measured f0 relative to the DC gain}

test datasheet-1.3 {configuration with its include} -body {
    set config [datasheet::configuration [file join $cases redtow.toml] $root]
    list [lmap corner [dict get $config corners] {dict get $corner name}] \
        [lmap spec [dict get $config specs] {dict get $spec name}]
} -result {{tt ss} {f0 h_f0 thd noise_stretch offset model_match}}

test datasheet-1.4 {quoted where with a comma} -body {
    dict get [datasheet::values [file join $caseRun spec values.csv]] offset
} -result schematic

test datasheet-1.5 {bench cells tell the netlist} -body {
    datasheet::netlists $caseRun
} -result {ac {extracted core1} thd schematic}

test datasheet-2.1 {worst figure and corner of a row at its low end} -body {
    pick [row f0] worst unit where source state
} -result {96.1 kHz ss {extracted core1} met}

test datasheet-2.2 {worst figure and corner of a row at its high end} -body {
    pick [row h_f0] worst where source
} -result {-2.5 tt {extracted core1}}

test datasheet-2.3 {missed row on the schematic} -body {
    pick [row thd] worst where source state verdict
} -result {-52.5 ss schematic missed fail}

test datasheet-2.4 {statistic row keeps its where} -body {
    pick [row offset] worst where source
} -result {4.25 {tt, sigma of 30 samples} schematic}

test datasheet-2.5 {stretch row} -body {
    pick [row noise_stretch] state stretch about
} -result {missed 1 noise_stretch}

test datasheet-2.6 {row without a figure carries its pending reason} -body {
    pick [row model_match] worst source state reason
} -result {{} {} {not measured} {the Verilog-A DCVC model is not built yet}}

test datasheet-2.7 {table line of the known row} -body {
    set text [generate $caseRun]
    string match "*\n| f0 | natural frequency, with the trim code chosen at 27 C and 3.3 V held | at least 95, at most 105 | 96.1 | kHz | ss | extracted core1 | met |\n*" $text
} -result 1

test datasheet-2.8 {open rows name the failure and the pending reason} -body {
    set text [generate $caseRun]
    list [string match "*- thd is missed. The run reports: -52.5 dBc*not listed in signoff/pending*" $text] \
        [string match "*- model_match is not measured.*listed in signoff/pending: the Verilog-A DCVC model is not built yet.*" $text] \
        [string match "*- noise_stretch*" $text]
} -result {1 1 0}

test datasheet-2.9 {run without inputs is named by HEAD} -body {
    set head [exec git -C $root rev-parse --short HEAD]
    string match "*named by the commit checked out when this file was made, $head. It ended in SIGNOFF FAIL.*" [generate $caseRun]
} -result 1

test datasheet-2.10 {every marker filled, pins and plot commit in place} -body {
    set text [generate $caseRun]
    list [regexp {@[A-Z]+@} $text] [string match "*\n| vcm | input |*" $text] [string match "*on commit 0123abc*" $text]
} -result {0 1 1}

test datasheet-3.1 {trim map missing} -body {
    string match "*The trim map has not been run yet*" [generate $caseRun]
} -result 1

test datasheet-3.2 {trim map present} -setup {
    set run [scratchRun]
    close [open [file join $scratch doc trim_map.png] w]
    file copy -force [file join $cases trim_map.csv] [file join $scratch doc trim_map.csv]
} -body {
    set text [generate $run [file join $scratch doc]]
    list [string match "*!\\\[Trim map\\\](trim_map.png)*" $text] [string match "*has not been run*" $text]
} -result {1 0}

test datasheet-4.1 {inputs matched to the commit that holds them} -body {
    set hash [exec git -C $root show HEAD:signoff/redtow.limits.toml | sha256sum]
    set span [datasheet::commitSpan [dict create benches/../signoff/redtow.limits.toml [lindex $hash 0] build/layout/core1.gds 00]]
    list [dict get $span newest] [dict get $span files]
} -result [list [exec git -C $root rev-parse --short HEAD] 1]

test datasheet-4.2 {inputs that no commit holds} -body {
    datasheet::commitSpan [dict create circuits/quad.spice [string repeat 0 64]]
} -result {}

test datasheet-5.1 {missing table} -setup {
    set run [scratchRun]
    file delete [file join $run spec table.md]
} -body {
    generate $run
} -returnCodes error -match glob -result "sign-off table */spec/table.md is missing or unreadable"

test datasheet-5.2 {missing values} -setup {
    set run [scratchRun]
    file delete [file join $run spec values.csv]
} -body {
    generate $run
} -returnCodes error -match glob -result "sign-off values */spec/values.csv is missing or unreadable"

test datasheet-5.3 {missing report} -setup {
    set run [scratchRun]
    file delete [file join $run report.json]
} -body {
    generate $run
} -returnCodes error -match glob -result "sign-off report */report.json is missing or unreadable"

test datasheet-5.4 {missing plot record} -body {
    generate $caseRun [file join $scratch nowhere]
} -returnCodes error -match glob -result "plot record */plots.txt is missing; run make plots"

test datasheet-5.5 {plot record naming a missing plot} -setup {
    set run [scratchRun]
    rewrite [file join $scratch doc plots.txt] {^files = .*$} {files = doc/response.png}
} -body {
    generate $run [file join $scratch doc]
} -returnCodes error -match glob -result "plot */doc/response.png is missing; run make plots"

test datasheet-5.6 {missing run from the command line} -body {
    command --run [file join $scratch nowhere] --out [file join $scratch datasheet.md]
} -match glob -result {1 {datasheet: reading *datasheet: sign-off report *report.json is missing or unreadable*}}

test datasheet-6.1 {table row with a cell missing} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {^\| 10 kHz.*$} {| 10 kHz sine of 400 mVpp differential | at most -55 | -52.5 | dBc | ss | -60.25 | missed on the schematic |}
} -body {
    datasheet::table [file join $run spec table.md]
} -returnCodes error -match glob -result "*table.md line 5: 7 cells where 8 belong*"

test datasheet-6.2 {table worst that is no number} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {\| -52.5 \|} {| -52,5 |}
} -body {
    datasheet::table [file join $run spec table.md]
} -returnCodes error -match glob -result "*table.md line 5: worst figure '-52,5' is not a number"

test datasheet-6.3 {table line cut short} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {^(\| output offset.*) \|$} {\1}
} -body {
    datasheet::table [file join $run spec table.md]
} -returnCodes error -match glob -result "*table.md line 6: not a table line*"

test datasheet-6.4 {table with another header} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {^\| Row \| Limit.*$} {| Row | Limit | Worst | Unit | Where | Status |}
} -body {
    datasheet::table [file join $run spec table.md]
} -returnCodes error -match glob -result "*table.md line 1: expected the header*"

test datasheet-6.5 {values line with a field missing} -setup {
    set run [scratchRun]
    rewrite [file join $run spec values.csv] {^thd,ss,.*$} {thd,ss,-52.5,schematic}
} -body {
    datasheet::values [file join $run spec values.csv]
} -returnCodes error -match glob -result "*values.csv line 7: 4 fields where 5 belong*"

test datasheet-6.6 {values figure that is no number} -setup {
    set run [scratchRun]
    rewrite [file join $run spec values.csv] {^h_f0,tt,.*$} {h_f0,tt,n/a,dB,schematic}
} -body {
    datasheet::values [file join $run spec values.csv]
} -returnCodes error -match glob -result "*values.csv line 4: value 'n/a' is not a number"

test datasheet-6.7 {values with an unknown netlist} -setup {
    set run [scratchRun]
    rewrite [file join $run spec values.csv] {^f0,tt,.*$} {f0,tt,101.2,kHz,drawing}
} -body {
    datasheet::values [file join $run spec values.csv]
} -returnCodes error -match glob -result "*values.csv line 2: unknown netlist 'drawing'*"

test datasheet-6.8 {unknown status} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {met on the schematic \|$} {passed |}
} -body {
    generate $run
} -returnCodes error -result "table row f0: unknown status 'passed'"

test datasheet-6.9 {table row that no spec names} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {^\| 10 kHz sine} {| 20 kHz sine}
} -body {
    generate $run
} -returnCodes error -match glob -result "table row '20 kHz sine of 400 mVpp differential' (line 5) matches no*"

test datasheet-6.10 {table from another run than the report} -setup {
    set run [scratchRun]
    rewrite [file join $run spec table.md] {\| 4.25 \| mV} {| 4.75 | mV}
} -body {
    generate $run
} -returnCodes error -result "table row offset gives 4.75 but report.json records 4.25, so the table comes from another run"

test datasheet-6.11 {report that is no JSON} -setup {
    set run [scratchRun]
    rewrite [file join $run report.json] {^\s*"verdict".*$} {  "verdict" FAIL,}
} -body {
    generate $run
} -returnCodes error -match glob -result "*report.json is not JSON*"

test datasheet-6.12 {README without its pin table} -setup {
    scratchRun
    set path [file join $scratch README.md]
    set fh [open $path w]
    puts $fh "# Redtow\n\nA filter.\n\n## Using it\n\nRun it."
    close $fh
} -body {
    datasheet::readme $path
} -returnCodes error -match glob -result "*README.md has no Pins section"

file delete -force $scratch
test datasheet-servo-1 {servo operating point with the k loop active and open} -body {
    datasheet::servoPoints $caseRun {{name tt} {name ss}}
} -result {| Corner | k | Va (V) | Vb (V) | d (V) | k loop target (V) | Va overdrive (V) | Va servo phase margin (deg) | k loop phase margin (deg) | k loop crossover (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.03 | 2.466 | 2.781 | 0.099 | 2.466 | 0.320 | 64.3 | 69.1 | 17.8 |
| ss | 2.17 | 2.394 | 2.880 | 0.000 | 2.537 | 0.284 | 84.7 | open, loop gain at most -55.9 dB | none |}

test datasheet-servo-2 {servo log missing at a corner} -body {
    datasheet::servoPoints $caseRun {{name tt} {name ff}}
} -returnCodes error -match glob -result {*servo*ff*}

test datasheet-servo-3 {servo figure that is no number} -setup {
    set run [scratchRun]
    rewrite [file join $run spec servo tt run.log] {^va_v = .*$} {va_v = 2.4e}
} -body {
    datasheet::servoPoints $run {{name tt}}
} -returnCodes error -result "[file join $scratch redtow spec servo tt run.log]: va_v = '2.4e' is not a number"

test datasheet-servo-4 {k loop with neither a margin nor an open note} -setup {
    set run [scratchRun]
    rewrite [file join $run spec servo tt run.log] {^k_pm_deg = .*$} {}
} -body {
    datasheet::servoPoints $run {{name tt}}
} -returnCodes error -match glob -result {*neither a k loop phase margin nor an open k loop}

test datasheet-servo-5 {servo log without Vb} -setup {
    set run [scratchRun]
    rewrite [file join $run spec servo ss run.log] {^vb_v = .*$} {}
} -body {
    datasheet::servoPoints $run {{name ss}}
} -returnCodes error -match glob -result {*gives no vb_v}

test datasheet-generated-1 {first table of a generated document with its commit} -body {
    datasheet::generatedTable [file join $cases doc noise_split.md] "noise split"
} -result {The table below comes from the document "Output noise by block", which tools/noise_split.tcl generated on commit 1234567.

| Block | Noise (uV rms) |
|---|---|
| DCVC1 | 60.0 |
| Q2 | 25.0 |}

test datasheet-generated-2 {generated document missing} -body {
    datasheet::generatedTable [file join $cases doc absent.md] "noise split"
} -returnCodes error -match glob -result {noise split *absent.md is missing or unreadable}

test datasheet-generated-3 {document that names no generating commit} -setup {
    set run [scratchRun]
    rewrite [file join $scratch doc swing.md] {^Generated by .*$} {Written by hand.}
} -body {
    datasheet::generatedTable [file join $scratch doc swing.md] "swing record"
} -returnCodes error -match glob -result {*does not name the tool and commit that generated it}

test datasheet-generated-4 {document without a table} -setup {
    set run [scratchRun]
    rewrite [file join $scratch doc swing.md] {^\| tt \| 1000 \|$} {}
    rewrite [file join $scratch doc swing.md] {^\|---\|---\|$} {}
    rewrite [file join $scratch doc swing.md] {^\| Corner .*$} {}
} -body {
    datasheet::generatedTable [file join $scratch doc swing.md] "swing record"
} -returnCodes error -match glob -result {*holds no table}

test datasheet-trim-1 {trim map: run, sigma and held codes} -body {
    set map [datasheet::trimMap [file join $cases trim_map.csv]]
    list [dict get $map commit] [dict get $map sigma] [llength [dict get $map rows]] [lrange [lindex [dict get $map held] 1] 0 2]
} -result {95f3a19 0.1510 7 {tt +0 8}}

test datasheet-trim-2 {trim map: codes inside at zero offset, failures counted, offset rows left out} -body {
    datasheet::trimInside [dict get [datasheet::trimMap [file join $cases trim_map.csv]] rows]
} -result {{tt 27 {5 to 6} 1} {tt -40 {3 to 4} 0}}

test datasheet-trim-3 {trim map: a garbled row fails} -body {
    datasheet::trimMap [file join $cases trim_map_garbled.csv]
} -returnCodes error -match glob -result {*garbled line*}

test datasheet-trim-4 {trim map: a missing file fails} -body {
    datasheet::trimMap [file join $cases no_trim_map.csv]
} -returnCodes error -match glob -result {*}

test datasheet-6.1 {core1 area from its own run, in um2 and mm2} -body {
    set text [datasheet::layoutText [file join $cases core1]]
    list [string match "core1 covers 270620 um2 (0.271 mm2), as the LVS check of*" $text] \
        [string match "*ended in SIGNOFF PASS." $text]
} -result {1 1}

test datasheet-6.2 {core1 run missing} -body {
    datasheet::layoutText [file join $scratch nowhere]
} -returnCodes error -match glob -result "sign-off report */report.json is missing or unreadable"

test datasheet-6.3 {a run of another configuration} -body {
    datasheet::layoutText $caseRun
} -returnCodes error -match glob -result "*is a run of redtow, not core1"

test datasheet-6.4 {core1 run without an area} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch core1]
    set fh [open [file join $scratch core1 report.json] w]
    puts $fh {{"version": "1.6c", "name": "core1", "verdict": "FAIL", "figures": {"core1.wiring_fF": 10.0}}}
    close $fh
} -body {
    datasheet::layoutText [file join $scratch core1]
} -returnCodes error -match glob -result "*gives no core1.area_um2"

test datasheet-6.5 {garbled area} -setup {
    file delete -force $scratch
    file mkdir [file join $scratch core1]
    set fh [open [file join $scratch core1 report.json] w]
    puts $fh {{"version": "1.6c", "name": "core1", "verdict": "PASS", "figures": {"core1.area_um2": "wide"}}}
    close $fh
} -body {
    datasheet::layoutText [file join $scratch core1]
} -returnCodes error -match glob -result "*gives a core1.area_um2 of 'wide'"

test datasheet-7.1 {rows tabulated at every corner, a row missing at one corner said so} -body {
    set run [scratchRun]
    set fh [open [file join $run spec values.csv] a]
    puts $fh "oxide_v,tt,2.5,V,schematic"
    puts $fh "oxide_v,ff,3.125,V,schematic"
    close $fh
    datasheet::perCorner [file join $run spec values.csv] {{name tt} {name ss} {name ss_hot} {name ff}} \
        {oxide_v "Oxide (V)" f0 "f0 (kHz)"}
} -result {| Corner | Oxide (V) | f0 (kHz) |
|---|---|---|
| tt | 2.500 | 101.200 |
| ss | not in this run | 96.100 |
| ss_hot | not in this run | not in this run |
| ff | 3.125 | not in this run |}

test datasheet-7.4 {several values at a corner show the largest, whichever comes first} -body {
    set run [scratchRun]
    set fh [open [file join $run spec values.csv] a]
    puts $fh "wake,tt,82.5,us,schematic"
    puts $fh "wake,tt,71.25,us,schematic"
    puts $fh "wake,ff,52.0,us,schematic"
    puts $fh "wake,ff,63.75,us,schematic"
    close $fh
    datasheet::perCorner [file join $run spec values.csv] {{name tt} {name ff}} {wake "Wake (us)"}
} -result {| Corner | Wake (us) |
|---|---|
| tt | 82.500 |
| ff | 63.750 |}

test datasheet-7.2 {garbled value} -body {
    set run [scratchRun]
    set fh [open [file join $run spec values.csv] a]
    puts $fh "oxide_v,tt,high,V,schematic"
    close $fh
    datasheet::perCorner [file join $run spec values.csv] {{name tt}} {oxide_v "Oxide (V)"}
} -returnCodes error -match glob -result "*value 'high' is not a number"

test datasheet-7.3 {missing values} -body {
    datasheet::perCorner [file join $scratch nowhere values.csv] {{name tt}} {oxide_v "Oxide (V)"}
} -returnCodes error -match glob -result "sign-off values * is missing or unreadable"

cleanupTests
