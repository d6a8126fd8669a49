# Noise split case generator
# tests/noise_split.test runs it first and reads its cases from build/tcl/split_cases, so no generated case is committed.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set scratch [file join $root build tcl split_cases]
set stamp "# Made by tests/cases/make_split_cases.tcl"

proc write {name text} {
    global scratch
    file mkdir $scratch
    set fh [open [file join $scratch $name] w]
    puts -nonewline $fh $text
    close $fh
}

# Flat densities in V/rtHz, and one flicker generator of 8e-8 V/rtHz at 1 Hz
set frequencies {10 100 1e3 1e4 1e5 1e6}
set vectors {
    n.xdut.xcore1.x1.nsg13_hv_pmos_idid 3e-9
    n.xdut.xcore1.x1.nsg13_hv_pmos_flicker 0
    n.xdut.xcore1.x1.nsg13_hv_pmos_flicker flicker
    n.xdut.xcore1.x2.nsg13_hv_nmos_idid 4e-9
    n.xdut.xcore1.x3.nsg13_hv_nmos_idid 1e-9
    n.xdut.xcore1.x4.nsg13_hv_nmos_idid 2e-9
    {n.xdut.xcore1.x6.nr1_body thermal noise} 2e-9
    n.xdut.xdcvc2.xm1a.nsg13_hv_pmos_idid 5e-9
    n.xdut.xdcvc2.xmb1.nsg13_hv_nmos_idid 1.5e-9
    n.xdut.xq2.xm1.nsg13_hv_nmos_idid 6e-9
    n.xdut.xq4.xm1.nsg13_hv_nmos_idid 7e-9
    n.xdut.xservo.xota.xm1.nsg13_hv_nmos_idid 8e-9
    rinp_thermal 1.2e-9
    rinp_1overf 0
    n.xdut.xbias.xm1.nsg13_hv_nmos_idid 0.5e-9
}

# Density of one vector at one frequency
proc density {value frequency} {
    if {$value eq "flicker"} {
        return [expr {8e-8 / sqrt($frequency)}]
    }
    return $value
}

# Write an ASCII raw file of a noise plot with device totals, generators and the sum
proc raw {vectors {cut 0}} {
    global frequencies stamp
    set names {frequency inoise_spectrum}
    set kinds {scale none}
    set devices {}
    foreach {name value} $vectors {
        set device [string range $name 0 [expr {[string last _ $name] - 1}]]
        if {$device ni $devices} {
            lappend devices $device
            lappend names onoise_$device
            lappend kinds total
        }
        lappend names onoise_$name
        lappend kinds $value
    }
    lappend names onoise_spectrum
    lappend kinds sum

    set lines [list $stamp "Title: * noise split case" "Plotname: Noise Spectral Density Curves" \
            "Flags: real" "No. Variables: [llength $names]" "No. Points: [llength $frequencies]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$index ? {voltage-density} : {frequency grid=3}}]"
        incr index
    }
    lappend lines "Values:"

    # Device totals are given twice the true sum, as a wrong total would be
    set point 0
    foreach frequency $frequencies {
        set sum 0.0
        foreach {name value} $vectors {
            set sum [expr {$sum + [density $value $frequency] ** 2}]
        }
        foreach kind $kinds {
            switch -- $kind {
                scale { lappend lines [format " %d\t%.15e" $point $frequency] }
                sum { lappend lines [format "\t%.15e" [expr {sqrt($sum)}]] }
                none - total { lappend lines [format "\t%.15e" [expr {2.0 * sqrt($sum)}]] }
                default { lappend lines [format "\t%.15e" [density $kind $frequency]] }
            }
        }
        incr point
    }
    if {$cut} {
        set lines [lrange $lines 0 end-$cut]
    }
    return [join $lines \n]\n
}

# Write the synthetic noise plots
write split_generators.raw [raw $vectors]
write split_cut.raw [raw $vectors 3]
write split_orphan.raw [string map {onoise_n.xdut.xq4.xm1.nsg13_hv_nmos\t onoise_n.xdut.xq4.xm9.nsg13_hv_nmos\t} [raw $vectors]]
write split_unknown.raw [raw [concat $vectors {n.xdut.xq2.xm1.nsg13_hv_nmos_shot 1e-9}]]
set text [raw $vectors]
set at [string first "\nValues:\n" $text]
set at [string first "\t" $text [expr {$at + 20}]]
write split_garbled.raw [string replace $text [expr {$at + 1}] [expr {$at + 3}] "n/a"]

# Write the netlists: an extracted-like core1 with a small DCVC, and one with a stray quad device
set core "$stamp
.subckt core1 inp inn outp outn x1 x2 zp zn bpp bpn vcm va vb ib vdd vss
X1 xdcvc1_d1 xdcvc1_vg x1 x1 sg13_hv_pmos w=20u l=4u
X2 xdcvc1_kpa xdcvc1_d1 xdcvc1_npa vss sg13_hv_nmos w=36u l=2u
X3 x1 va outp vss sg13_hv_nmos w=0.9u l=3u
X4 x2 vb inp vss sg13_hv_nmos w=0.9u l=3u
X5 xdcvc1_s1a net_1 vss rppd w=7u l=100u
X6 net_1 vss vss rppd w=7u l=100u
X7 xdcvc1_sn net_2 vss rppd w=2u l=100u
X8 net_2 vss vss rppd
+ w=2u l=100u
X9 xdcvc1_pb xdcvc1_pb vdd vdd sg13_hv_pmos
+ w=20u l=2u
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
Cw0 x1 vss 1.2e-16
.ends core1
"
set dcvc {.subckt dcvc x1 x2 zp zn op on vcm ib vdd vss params: xs=1
XM1A d1 vg x1 x1 sg13_hv_pmos w=320u l=4u ng=16 ; X1 follower
XMB1 ib ib vss vss sg13_hv_nmos w=4u l=2u
XR1AS s1a vss vss rppd w=7u l=346u
XMPA kpa d1 npa vss sg13_hv_nmos w=15u l=2u
.ends dcvc
}
write split_netlist.spice $core$dcvc
write split_stray.spice [string map {"X4 x2 vb inp vss" "X4 x2 vb bpp vss"} $core$dcvc]

# Run a small deck in ngspice for a real noise plot of the kit's OSDI devices
file mkdir $scratch
set deck [file join $scratch split_amp.sp]
set fh [open $deck w]
puts $fh "* noise split amplifier
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.subckt amp in out vdd
XM1 out in 0 0 sg13_hv_nmos w=10u l=1u
R1 vdd out 20k
XR2 vdd out 0 rppd w=2u l=20u
.ends
Vdd vdd 0 3.3
Vin in 0 dc 1 ac 1
xa in out vdd amp
.control
op
noise v(out) Vin dec 10 10 1meg 1
setplot noise1
set filetype=ascii
write $scratch/split_amp.raw
.endc
.end"
close $fh
set lines {"set num_threads=1" "set ng_nomodcheck"}
foreach path [lsort [glob $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi]] {
    lappend lines "osdi $path"
}
set fh [open [file join $scratch .spiceinit] w]
puts $fh [join $lines \n]
close $fh
set ::env(SPICE_USERINIT_DIR) $scratch
exec ngspice -b $deck > [file join $scratch split_amp.log] 2>@1
set version [lindex [regexp -inline {ngspice-\d+} [exec ngspice -v]] 0]
set fh [open [file join $scratch split_amp.raw]]
set text [read $fh]
close $fh
regsub -line {^Date:.*$} $text "Date: none" text
write split_amp.raw "$stamp from a one-transistor amplifier in $version\n$text"
