# Margin bench generator

set root [file dirname [file dirname [file normalize [info script]]]]

# quad instances in the filter and their device counts
set quads {xcore1.xq1 16 xcore1.xq3 16 xq2 16 xq4 24 xservo.xrep 8}

set lines [list "* Quad triode margin at full swing" \
    "* Made by tools/margin_deck.tcl, which writes every device probe out because ngspice substitutes no variable inside @ names." \
    ".include cells.inc" ".include fixture.inc" ".include nodeset.inc" "" "* 400 mVpp differential" ".param vpk=0.1" "" ".control" "save v(outp) v(outn) v(vcm)"]
foreach {quad count} $quads {
    for {set i 1} {$i <= $count} {incr i} {
        set device "@n.xdut.$quad.xm$i.nsg13_hv_nmos"
        lappend lines "save $device\[vdss\] $device\[vds\]"
    }
}
lappend lines "tran 100n 120u 0 100n" "" "* least of vdss - |vds| over the run, every device" "let margin = 10"
foreach {quad count} $quads {
    for {set i 1} {$i <= $count} {incr i} {
        set device "@n.xdut.$quad.xm$i.nsg13_hv_nmos"
        lappend lines "let margin = min(margin, vecmin($device\[vdss\] - abs($device\[vds\])))"
    }
}
lappend lines "print margin" ".endc"

set fh [open [file join $root benches margin.sp] w]
puts $fh [join $lines \n]
close $fh
puts "wrote benches/margin.sp"
