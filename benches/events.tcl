#!/usr/bin/env tclsh
# Event figures from a bench's request waveforms.
#
# The deck writes two files into its run folder: events.dat (wrdata of
# v(req_on_n) and v(req_off_n), so time, on, time, off on each row) and
# measure.txt, one figure a line:
#   threshold VOLTS
#   theta NAME on|off RATE T0 T1        RATE in ln(photocurrent) per second
#   count NAME on|off T0 T1
#   overlap NAME T0 T1                  times both requests went low together
#   least NAME FIGURE FIGURE ...
#   total NAME FIGURE FIGURE ...
#   count_error NAME COUNT_FIGURE THETA_FIGURE SPAN
#   ratio NAME NUMERATOR_FIGURE DENOMINATOR_FIGURE
# An event is a falling edge of its request line.  Figures are printed as
# "NAME = value" in the order given.

source [file join [file dirname [file normalize [info script]]] read_text.tcl]

namespace eval events {}

proc events::read_words {path} {
    return [split [files::read_text $path] "\n"]
}

# time, on and off from events.dat
proc events::read_waveforms {path} {
    lassign [files::read_wrdata $path 2] times on off
    return [list $times $on $off]
}

# falling crossings of threshold, linearly interpolated
proc events::falling_edges {times values threshold} {
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value >= $threshold && $value < $threshold} {
            set share [expr {($last_value - $threshold) / ($last_value - $value)}]
            lappend edges [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

proc events::within {edges start stop} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $start && $edge <= $stop} {
            lappend inside $edge
        }
    }
    return $inside
}

# entries into the state with both lines below threshold, counted where
# the second line falls
proc events::overlaps {times on off threshold start stop} {
    set count 0
    set was_both 0
    foreach time $times on_level $on off_level $off {
        set both [expr {$on_level < $threshold && $off_level < $threshold}]
        if {$both && !$was_both && $time >= $start && $time <= $stop} {
            incr count
        }
        set was_both $both
    }
    return $count
}

# The first event of a window is left out, because its interval still holds
# the offset and the front end's lag from before the ramp.
proc events::theta_pct {edges rate start stop} {
    set inside [within $edges $start $stop]
    set count [llength $inside]
    if {$count < 3} {
        error "theta needs at least 3 events between $start and $stop, found $count"
    }
    set first [lindex $inside 1]
    set last [lindex $inside end]
    set interval [expr {($last - $first) / ($count - 2)}]
    return [expr {100.0 * abs($rate) * $interval}]
}

proc events::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

proc events::run {folder} {
    lassign [read_waveforms [file join $folder events.dat]] times on off
    set threshold ""
    set figures [dict create]
    set order {}
    set row 0
    foreach line [read_words [file join $folder measure.txt]] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set rest [lrange $fields 1 end]
        set where "measure.txt line $row"
        switch -- [lindex $fields 0] {
            threshold {
                set threshold [number [lindex $rest 0] "$where threshold"]
                continue
            }
            theta - count {
                if {$threshold eq ""} {
                    error "$where: no threshold given before it"
                }
                set polarity [lindex $rest 1]
                switch -- $polarity {
                    on { set edges [falling_edges $times $on $threshold] }
                    off { set edges [falling_edges $times $off $threshold] }
                    default { error "$where: polarity must be on or off, not '$polarity'" }
                }
                if {[lindex $fields 0] eq "theta"} {
                    if {[llength $rest] != 5} {
                        error "$where: theta takes NAME on|off RATE T0 T1"
                    }
                    lassign [lrange $rest 2 4] rate start stop
                    foreach value [list $rate $start $stop] {
                        number $value $where
                    }
                    set value [theta_pct $edges $rate $start $stop]
                } else {
                    if {[llength $rest] != 4} {
                        error "$where: count takes NAME on|off T0 T1"
                    }
                    lassign [lrange $rest 2 3] start stop
                    number $start $where
                    number $stop $where
                    set value [llength [within $edges $start $stop]]
                }
            }
            overlap {
                if {$threshold eq ""} {
                    error "$where: no threshold given before it"
                }
                if {[llength $rest] != 3} {
                    error "$where: overlap takes NAME T0 T1"
                }
                lassign [lrange $rest 1 2] start stop
                number $start $where
                number $stop $where
                set value [overlaps $times $on $off $threshold $start $stop]
            }
            least - total {
                if {[llength $rest] < 3} {
                    error "$where: [lindex $fields 0] takes NAME and at least two figures"
                }
                set values {}
                foreach name [lrange $rest 1 end] {
                    if {![dict exists $figures $name]} {
                        error "$where: unknown figure $name"
                    }
                    lappend values [dict get $figures $name]
                }
                if {[lindex $fields 0] eq "least"} {
                    set value [tcl::mathfunc::min {*}$values]
                } else {
                    set value [tcl::mathop::+ {*}$values]
                }
            }
            count_error {
                if {[llength $rest] != 4} {
                    error "$where: count_error takes NAME COUNT THETA SPAN"
                }
                lassign [lrange $rest 1 3] count_name theta_name span
                foreach name [list $count_name $theta_name] {
                    if {![dict exists $figures $name]} {
                        error "$where: unknown figure $name"
                    }
                }
                number $span $where
                set expected [expr {$span / ([dict get $figures $theta_name] / 100.0)}]
                set value [expr {100.0 * ([dict get $figures $count_name] / $expected - 1.0)}]
            }
            ratio {
                if {[llength $rest] != 3} {
                    error "$where: ratio takes NAME NUMERATOR DENOMINATOR"
                }
                set values {}
                foreach name [lrange $rest 1 2] {
                    if {![dict exists $figures $name]} {
                        error "$where: unknown figure $name"
                    }
                    lappend values [dict get $figures $name]
                }
                lassign $values numerator denominator
                if {$denominator == 0} {
                    error "$where: ratio over a zero [lindex $rest 2]"
                }
                set value [expr {double($numerator) / $denominator}]
            }
            default {
                error "$where: unknown measure '[lindex $fields 0]'"
            }
        }
        set name [lindex $rest 0]
        dict set figures $name $value
        lappend order $name
    }
    if {[llength $order] == 0} {
        error "measure.txt asks for no figure"
    }
    return [lmap name $order {list $name [dict get $figures $name]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    files::post_main [info script] $argv events::run
}
