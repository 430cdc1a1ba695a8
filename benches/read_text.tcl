# Whole text of a report or waveform file, which must be there

namespace eval files {}

proc files::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Columns of an ngspice wrdata file, which repeats the scale before every
# vector: the scale and then each vector, as lists.  Every row must hold two
# fields for each vector and each field a finite number; the file must hold
# at least `least` rows.
proc files::read_wrdata {path vectors {least 2}} {
    set width [expr {2 * $vectors}]
    set columns [lrepeat [expr {$vectors + 1}] {}]
    set row 0
    foreach line [split [read_text $path] "\n"] {
        incr row
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row: expected $width columns, got [llength $fields]"
        }
        # Tcl reads nan and inf as numbers, and both hold an n
        foreach value $fields {
            if {![string is double -strict $value] || [string match -nocase "*n*" $value]} {
                error "$path line $row: not a number: $value"
            }
        }
        set index 0
        lset columns 0 end+1 [lindex $fields 0]
        foreach {scale value} $fields {
            incr index
            lset columns $index end+1 $value
        }
    }
    if {[llength [lindex $columns 0]] < $least} {
        error "$path holds no data"
    }
    return $columns
}

# Command line of a post script: the run folder from the argument or
# $SIGNOFF_DIR, and the figures that run_proc returns as "NAME = value"
proc files::post_main {script argv run_proc} {
    set name [file tail $script]
    if {[llength $argv] > 1} {
        puts stderr "usage: $name ?FOLDER?   (default: \$SIGNOFF_DIR)"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        puts stderr "$name: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {$run_proc $folder} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    foreach figure $figures {
        lassign $figure figure_name value
        puts [format "%s = %.6g" $figure_name $value]
    }
}
