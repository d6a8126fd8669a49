# Reader for ngspice wrdata files

package provide wrdata 1.0

namespace eval wrdata {
    namespace export finite
}

proc wrdata::finite {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < Inf}
}

# Read a whole file, or fail naming what it should hold
proc wrdata::slurp {path what} {
    if {![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Read a whole file that must hold something, or fail naming what it should hold
proc wrdata::filled {path what} {
    set text [slurp $path $what]
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# Return the line number and words of every line that holds data
proc wrdata::lines {path what} {
    set text [slurp $path $what]

    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend found $number [regexp -all -inline {\S+} $line]
    }
    return $found
}
