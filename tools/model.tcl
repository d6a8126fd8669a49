# DCVC model against the transistors

set here [file dirname [file normalize [info script]]]
source [file join $here simlib.tcl]
source [file join $here wrdata.tcl]
source [file join $here bench.tcl]

namespace eval model {
    variable root [file dirname $::here]
    variable code 8
    namespace import ::wrdata::finite
}

# Parse the command line or the sign-off environment
proc model::setup {argv} {
    variable root
    set options [dict create name model corner "" dir "" swap {} seed ""]
    foreach {key value} $argv {
        switch -- $key {
            --corner { dict set options corner $value }
            --dir { dict set options dir $value }
            default { error "usage: model.tcl ?--corner NAME? ?--dir FOLDER?" }
        }
    }
    return [simlib::setup $options model]
}

# Compile the Verilog-A DCVC into the run folder
proc model::compile {dir} {
    variable root
    set osdi [file join $dir dcvc.osdi]
    if {[catch {exec openvaf [file join $root model dcvc.va] -o $osdi 2>@1} message]} {
        error "openvaf failed on model/dcvc.va: $message"
    }
    if {![file exists $osdi]} {
        error "openvaf wrote no $osdi"
    }
    puts "model: compiled model/dcvc.va"
    return $osdi
}

# Read one figure of a block bench
proc model::figure {values name bench} {
    if {![dict exists $values $name] || ![finite [dict get $values $name]]} {
        error "the $bench bench printed no number for $name"
    }
    return [dict get $values $name]
}

# Turn the figures of one DCVC bench into the model's parameters
proc model::parameters {values bench} {
    foreach name {alpha_p alpha_n p_i_mhz beta_p beta_n p_v_p_mhz p_v_n_mhz zx_ohm zx_1meg_ohm
                  rz_p_mohm rz_n_mohm cpz_p_pf cpz_n_pf rout_ohm rout_n_ohm} {
        set $name [figure $values $name $bench]
    }

    # Zx rises with frequency as the follower loop runs out of gain, so a series inductance
    # carries the part that the 1 MHz figure adds to the DC one
    set inductive [expr {$zx_1meg_ohm ** 2 - $zx_ohm ** 2}]
    set l_x [expr {$inductive > 0 ? sqrt($inductive) / (2 * acos(-1) * 1e6) : 0.0}]

    return [dict create \
        alpha_p $alpha_p alpha_n $alpha_n p_i [expr {$p_i_mhz * 1e6}] \
        beta_p $beta_p beta_n $beta_n p_v [expr {($p_v_p_mhz + $p_v_n_mhz) / 2 * 1e6}] \
        z_x $zx_ohm l_x $l_x \
        r_z [expr {($rz_p_mohm + $rz_n_mohm) / 2 * 1e6}] \
        c_pz [expr {($cpz_p_pf + $cpz_n_pf) / 2 * 1e-12}] \
        r_out [expr {($rout_ohm + $rout_n_ohm) / 2}]]
}

# Characterise both DCVCs at their own loads with the corner's transistors
proc model::characterise {options} {
    set found [dict create]
    foreach block {dcvc1 dcvc2} {
        set values [bench::simulate [dict replace $options name $block] $block {} 8 $block]
        set parameters [parameters $values $block]
        dict for {name value} $parameters {
            dict set found ${block}_$name $value
        }
        puts "model: $block alpha [format %.4f [dict get $parameters alpha_p]], beta [format %.4f [dict get $parameters beta_p]],\
              p_i [format %.2f [expr {[dict get $parameters p_i] / 1e6}]] MHz, CpZ [format %.2f [expr {[dict get $parameters c_pz] * 1e12}]] pF"
    }
    return $found
}

# Write the cells with the model in place of the transistor DCVC
proc model::cells {options} {
    variable root
    set fh [open [file join $root model dcvc.spice]]
    set wrapper [read $fh]
    close $fh
    set path [file join [dict get $options dir] model_cells.spice]
    if {[dict get $options netlist] eq ""} {
        set fh [open $path w]
        puts $fh $wrapper
        close $fh
        return [dict replace $options swap [dict create dcvc $path]]
    }

    # Drop the transistor DCVC from the sign-off's cells
    set fh [open [dict get $options netlist]]
    set text [read $fh]
    close $fh
    set kept {}
    set inside 0
    set dropped 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+dcvc\s} $line]} {
            set inside 1
            incr dropped
        }
        if {!$inside} {
            lappend kept $line
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
    }
    if {$dropped != 1} {
        error "the sign-off's cells hold $dropped DCVC definitions, not one"
    }
    set fh [open $path w]
    puts $fh [join $kept \n]
    puts $fh $wrapper
    close $fh
    return [dict replace $options netlist $path]
}

# Read a response that the biquad deck wrote
proc model::response {path what} {
    set points {}
    foreach {number words} [wrdata::lines $path $what] {
        if {[llength $words] != 2 || ![finite [lindex $words 0]] || ![finite [lindex $words 1]]} {
            error "$what $path has a garbled line $number: '[join $words]'"
        }
        lappend points [expr {double([lindex $words 0])}] [expr {double([lindex $words 1])}]
    }
    if {[llength $points] < 4} {
        error "$what $path holds fewer than two points"
    }
    return $points
}

# Return the largest |H| difference of two responses on the same frequency grid
proc model::difference {model transistors} {
    if {[llength $model] != [llength $transistors]} {
        error "the responses have [expr {[llength $model] / 2}] and [expr {[llength $transistors] / 2}] points"
    }
    set worst -1.0
    set where 0.0
    foreach {frequency gain} $model {other reference} $transistors {
        if {abs($frequency - $other) > 1e-6 * abs($other)} {
            error "the responses differ in frequency at $frequency Hz against $other Hz"
        }
        set error [expr {abs($gain - $reference)}]
        if {$error > $worst} {
            set worst $error
            set where $frequency
        }
    }
    return [dict create err_db $worst at_hz $where]
}

proc model::main {argv} {
    variable code
    set options [setup $argv]
    set dir [dict get $options dir]
    set osdi [compile $dir]
    set parameters [characterise $options]

    # filter on the transistors
    bench::simulate [dict replace $options name biquad] biquad {} $code transistors
    file rename -force [file join $dir biquad.dat] [file join $dir transistors.dat]

    # same filter with both DCVCs on the model
    # Seed the servo with its transistor solution, because .op alone landed with Va near
    # 1.2 V and the servo out of regulation. The servo is the same circuit in both runs.
    # The trim DAC's bit and switch nodes sit on leakage alone, and seeding them sent gmin
    # stepping at ss into a transient operating point out of regulation, so they start unset.
    set overrides [list .control "pre_osdi $osdi" .endc]
    lappend overrides {*}[simlib::hints [file join $dir op.raw] {xdut.xservo.* xdut.va xdut.vb} {xdut.xservo.xdac.*}]
    dict for {name value} $parameters {
        lappend overrides ".param $name=$value"
    }
    bench::simulate [cells [dict replace $options name biquad]] biquad $overrides $code model
    file rename -force [file join $dir biquad.dat] [file join $dir model.dat]

    set result [difference [response [file join $dir model.dat] "model response"] \
                    [response [file join $dir transistors.dat] "transistor response"]]
    dict for {name value} $parameters {
        puts "$name = [format %.6g $value]"
    }
    puts "err_at_khz = [format %.3f [expr {[dict get $result at_hz] / 1e3}]]"
    puts "err_db = [format %.4f [dict get $result err_db]]"
}

if {[info script] eq $::argv0} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
