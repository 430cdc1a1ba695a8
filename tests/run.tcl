#!/usr/bin/env tclsh
# Tests of the project's own measurement scripts.  Cases named in
# tests/known_misses are reported as misses and do not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches events.tcl]

set passed 0
set failed 0
set missed {}
set known {}
if {[file readable [file join $here known_misses]]} {
    set handle [open [file join $here known_misses]]
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match "#*" $line]} {
            lappend known [lindex $line 0]
        }
    }
    close $handle
}

proc scratch {} {
    set folder [file join [pwd] build tests [incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Request lines as wrdata writes them: time on time off.  Each line is high
# except during its pulses, given as {fall rise} pairs in seconds.
proc waveform {folder on_pulses off_pulses {stop 0.02} {step 1e-5}} {
    set rows {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set levels {}
        foreach pulses [list $on_pulses $off_pulses] {
            set level 3.3
            foreach pulse $pulses {
                lassign $pulse fall rise
                if {$time > $fall && $time < $rise} {
                    set level 0.0
                }
            }
            lappend levels $level
        }
        lappend rows [format "%.9e %.6f %.9e %.6f" $time [lindex $levels 0] $time [lindex $levels 1]]
    }
    write [file join $folder events.dat] "[join $rows \n]\n"
}

proc measure {folder text} {
    write [file join $folder measure.txt] $text
    return [events::run $folder]
}

proc figure {figures name} {
    foreach pair $figures {
        if {[lindex $pair 0] eq $name} {
            return [lindex $pair 1]
        }
    }
    error "no figure $name"
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected"
    }
}

proc must_fail {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "expected a failure, got: $message"
    }
    if {![string match $pattern $message]} {
        error "failed for another reason: $message"
    }
}

proc test {name body} {
    if {[catch {uplevel 1 $body} message]} {
        if {$name in $::known} {
            lappend ::missed $name
            puts "MISS $name: $message"
        } else {
            incr ::failed
            puts "FAIL $name: $message"
        }
    } else {
        incr ::passed
        puts "pass $name"
    }
}

# ON pulses every 1 ms with widths that grow, so rising edges are spaced
# 1.05 ms apart while falling edges stay 1 ms apart.
proc growing_pulses {first count spacing} {
    set pulses {}
    for {set index 0} {$index < $count} {incr index} {
        set fall [expr {$first + $index * $spacing}]
        lappend pulses [list $fall [expr {$fall + 0.1e-3 + $index * 0.05e-3}]]
    }
    return $pulses
}

test theta_on_known_answer {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 8 1e-3] {}
    set figures [measure $folder "threshold 1.65\ntheta theta_on_pct on 10 0 0.02\n"]
    near [figure $figures theta_on_pct] 1.0 1e-6
}

test theta_off_negative_rate_and_column {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 8 0.5e-3] [growing_pulses 2.005e-3 6 2e-3]
    set figures [measure $folder "threshold 1.65\ntheta theta_off_pct off -5 0 0.02\n"]
    near [figure $figures theta_off_pct] 1.0 1e-6
}

test theta_window_and_first_event_left_out {
    set folder [scratch]
    # a lone early event, then a regular train; the window starts after it
    waveform $folder [concat {{0.5e-3 0.6e-3}} [growing_pulses 3.005e-3 6 2e-3]] {}
    set figures [measure $folder "threshold 1.65\ntheta theta_on_pct on 2 1e-3 0.02\n"]
    near [figure $figures theta_on_pct] 0.4 1e-6
}

test edge_interpolated_between_samples {
    set edges [events::falling_edges {0 1e-3 2e-3 3e-3 4e-3 5e-3 6e-3 7e-3 8e-3} {3.3 3.3 0 3.3 1.65 0 3.3 3.3 0} 1.0]
    near [llength $edges] 3 0
    near [lindex $edges 0] [expr {1e-3 + (2.3 / 3.3) * 1e-3}] 1e-12
    near [lindex $edges 1] [expr {4e-3 + (0.65 / 1.65) * 1e-3}] 1e-12
}

test count_in_window {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 8 1e-3] [growing_pulses 1.505e-3 3 1e-3]
    set figures [measure $folder "threshold 1.65\ncount on_events on 2e-3 6.5e-3\ncount off_events off 0 0.02\n"]
    near [figure $figures on_events] 5 0
    near [figure $figures off_events] 3 0
}

test least_in_both_orders {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 5 1e-3] [growing_pulses 1.505e-3 3 1e-3]
    set figures [measure $folder "threshold 1.65\ncount on on 0 0.02\ncount off off 0 0.02\nleast first on off\nleast second off on\n"]
    near [figure $figures first] 3 0
    near [figure $figures second] 3 0
    set figures [measure $folder "threshold 1.65\ncount on on 0 0.02\ncount off off 0 0.02\nleast first off on\n"]
    near [figure $figures first] 3 0
}

test total_of_counts {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 5 1e-3] [growing_pulses 1.505e-3 3 1e-3]
    set figures [measure $folder "threshold 1.65\ncount on on 0 0.02\ncount off off 0 0.02\ntotal both on off\n"]
    near [figure $figures both] 8 0
}

test unknown_figure_fails {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 5 1e-3] {}
    must_fail {measure $folder "threshold 1.65\ncount on on 0 0.02\nleast worst on off\n"} "*unknown figure off*"
}

test count_error_known_answer {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 12 1e-3] {}
    # 100 per second and 1 ms intervals make theta 10 %, so ln(10) asks for
    # 23.03 events against the 12 counted
    set figures [measure $folder "threshold 1.65\ntheta theta_on_pct on 100 0 0.02\ncount on_events on 0 0.02\ncount_error error on_events theta_on_pct 2.302585\n"]
    near [figure $figures theta_on_pct] 10.0 1e-6
    near [figure $figures error] [expr {100.0 * (12 / 23.02585 - 1)}] 1e-3
}

test overlap_counts_each_entry {
    set folder [scratch]
    # two overlaps: OFF falls inside the first ON pulse, then ON falls
    # inside the second OFF pulse; a lone OFF pulse does not count
    waveform $folder {{2e-3 3e-3} {8e-3 9e-3}} {{2.5e-3 4e-3} {5e-3 6e-3} {7.5e-3 8.5e-3}}
    set figures [measure $folder "threshold 1.65\noverlap both_low 0 0.02\noverlap late 7e-3 0.02\noverlap none 4.5e-3 7e-3\n"]
    near [figure $figures both_low] 2 0
    near [figure $figures late] 1 0
    near [figure $figures none] 0 0
}

test overlap_without_threshold_fails {
    set folder [scratch]
    waveform $folder {{2e-3 3e-3}} {{2.5e-3 4e-3}}
    must_fail {measure $folder "overlap both_low 0 0.02\n"} "*no threshold*"
}

test missing_file_fails {
    set folder [scratch]
    must_fail {events::run $folder} "cannot read*"
}

test garbled_waveform_fails {
    set folder [scratch]
    file copy -force [file join $::here cases events garbled.dat] [file join $folder events.dat]
    write [file join $folder measure.txt] "threshold 1.65\ncount on_events on 0 1\n"
    must_fail {events::run $folder} "*not a number*"
}

test too_few_events_fails {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 2 1e-3] {}
    must_fail {measure $folder "threshold 1.65\ntheta theta_on_pct on 10 0 0.02\n"} "theta needs at least 3 events*"
}

test unknown_measure_fails {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 4 1e-3] {}
    must_fail {measure $folder "threshold 1.65\naverage x on 0 1\n"} "*unknown measure*"
}

test empty_recipe_fails {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 4 1e-3] {}
    must_fail {measure $folder "threshold 1.65\n"} "*asks for no figure*"
}

puts "[llength $missed] known misses: [join $missed {, }]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
