# README results table

set root [file dirname [file dirname [file normalize [info script]]]]
set table [file join $root build signoff redtow spec table.md]
set readme [file join $root README.md]
if {[llength $argv] != 1} {
    puts stderr "usage: results.tcl RUN-LABEL (for example the commit the run was made on)"
    exit 2
}
if {![file readable $table]} {
    puts stderr "results: $table is missing; run signoff run signoff/redtow.toml first"
    exit 1
}

# read the run's table
set fh [open $table]
set rows [string trim [read $fh]]
close $fh
if {![string match "| Row |*" $rows]} {
    puts stderr "results: $table does not start with the row header"
    exit 1
}

# replace the text between the markers
set fh [open $readme]
set text [read $fh]
close $fh
set start "<!-- results: written by tools/results.tcl -->"
set end "<!-- end of results -->"
set first [string first $start $text]
set last [string first $end $text]
if {$first < 0 || $last < $first} {
    puts stderr "results: README.md has no results markers"
    exit 1
}
set source "The ac and noise benches (rows f0, f0_tt, h_f0, stopband, noise, f0_mismatch, trim_end, f0_cold and f0_hot) and the offset, idd, start-up, vref_late, ibias_late, overload, oxide, pd and wake decks and the loops bench run on the extracted core1 with schematic DCVC2, quads and servo. The thd, margin, servo, dcvc and va_sweep benches run on schematic transistors, and model_match compares the Verilog-A model with the schematic. The wording 'on the schematic' in the table comes from signoff, which prints it for every row of this configuration."
set block "$start\nFigures from `signoff run signoff/redtow.toml` on [lindex $argv 0]. $source\n\n$rows\n"
set text [string replace $text $first [expr {$last - 1}] $block]
set fh [open $readme w]
puts -nonewline $fh $text
close $fh
puts "results: README.md table taken from $table"
