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
