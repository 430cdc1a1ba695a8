#!/usr/bin/env tclsh
# Model event rate for a sinusoid in ln(photocurrent) against 4Af/theta, with
# theta from the model's own ramp at the corner signoff sets

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

# The deck's sine.txt line: sine AMPLITUDE FREQUENCY T0 T1
proc model::read_sine {path} {
    set fields [regexp -all -inline {\S+} [files::read_text $path]]
    if {[llength $fields] != 5 || [lindex $fields 0] ne "sine"} {
        error "$path: expected sine AMPLITUDE FREQUENCY T0 T1"
    }
    set values [lmap value [lrange $fields 1 end] {spice_number $value $path}]
    lassign $values amplitude frequency start stop
    if {$amplitude <= 0 || $frequency <= 0 || $stop <= $start} {
        error "$path: amplitude, frequency and window must be positive"
    }
    return $values
}

# Each period sends 2A/theta_on ON and 2A/theta_off OFF events, so the
# theta in 4Af/theta is the harmonic mean of the two.
proc model::rate_error {on_events off_events amplitude frequency start stop theta_on_pct theta_off_pct} {
    if {$theta_on_pct <= 0 || $theta_off_pct <= 0} {
        error "theta must be positive, got $theta_on_pct and $theta_off_pct %"
    }
    set theta [expr {2.0 / (100.0 / $theta_on_pct + 100.0 / $theta_off_pct)}]
    set expected [expr {4.0 * $amplitude * $frequency / $theta}]
    set rate [expr {($on_events + $off_events) / ($stop - $start)}]
    return [list [expr {100.0 * ($rate / $expected - 1)}] $rate $expected]
}

proc model::sine_error {folder} {
    variable block_decks
    # dumps and handshake from their own block deck, not from a theta run
    lassign [fit $folder [concat $block_decks model_dumps] $folder] parameters loop_counts
    set ramp [theta_ramp]
    set ramp_folder [file join $folder ramp]
    set sine_folder [file join $folder sine]
    file mkdir $ramp_folder $sine_folder
    foreach part [list $ramp_folder $sine_folder] {
        write_params [file join $part model_params.inc] $parameters $ramp
    }
    simulate benches/model_theta.sp $ramp_folder
    set thetas [theta $ramp_folder]
    simulate benches/model_sine.sp $sine_folder
    set counts [theta $sine_folder]
    lassign [read_sine [file join $sine_folder sine.txt]] amplitude frequency start stop
    lassign [rate_error [dict get $counts on_events] [dict get $counts off_events] $amplitude $frequency \
        $start $stop [dict get $thetas theta_on_pct] [dict get $thetas theta_off_pct]] error rate expected
    return [list rate_error_pct $error rate_per_s $rate expected_rate_per_s $expected \
        on_events [dict get $counts on_events] off_events [dict get $counts off_events] \
        overlaps [dict get $counts overlaps] \
        model_theta_on_pct [dict get $thetas theta_on_pct] model_theta_off_pct [dict get $thetas theta_off_pct] \
        {*}$loop_counts]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main [info script] {
        foreach {name value} [model::sine_error $env(SIGNOFF_DIR)] {
            puts [format "%s = %.6g" $name $value]
        }
    }
}
