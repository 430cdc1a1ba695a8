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
