#!/usr/bin/env tclsh
# Model against transistors on the high-range theta, at the corner signoff sets

source [file join [file dirname [file normalize [info script]]] model_fit.tcl]

# model minus transistors, in percent of the transistors' figure
proc model::percent_error {model transistor} {
    if {$transistor <= 0 || $model <= 0} {
        error "theta must be positive, got $model % (model) and $transistor % (transistors)"
    }
    return [expr {100.0 * ($model / $transistor - 1)}]
}

proc model::theta_errors {folder} {
    variable project
    variable theta_deck
    variable theta_include
    variable block_decks
    set ramp [theta_ramp]
    set model_folder [file join $folder model]
    set transistor_folder [file join $folder transistor]
    file mkdir $model_folder $transistor_folder

    # Transistors first, because the dumps and the handshake timing of the
    # model come from this same run, as the loop sees them.
    set lines [transistor_deck [file join $project $theta_deck] [file join $project $theta_include]]
    run_lines $lines theta_high $theta_deck $transistor_folder
    set stop [expr {[dict get $ramp t_start] + 2 * [dict get $ramp t_ramp]}]
    foreach name {events.dat dump.dat timing.dat} {
        check_reached [file join $transistor_folder $name] $stop
    }
    set transistor [theta $transistor_folder]

    # blocks, then the model ramp
    lassign [fit $folder $block_decks $transistor_folder] parameters dumps
    write_params [file join $model_folder model_params.inc] $parameters $ramp
    simulate benches/model_theta.sp $model_folder
    set model [theta $model_folder]

    set figures {}
    foreach polarity {on off} {
        set name theta_${polarity}_pct
        set model_theta [dict get $model $name]
        set transistor_theta [dict get $transistor $name]
        lappend figures theta_${polarity}_error_pct [percent_error $model_theta $transistor_theta]
        lappend figures model_theta_${polarity}_pct $model_theta transistor_theta_${polarity}_pct $transistor_theta
    }
    foreach name {delta_on delta_off} {
        lappend figures ${name}_mv [expr {1e3 * [dict get $parameters $name]}]
    }
    lappend figures {*}$dumps
    foreach name {cmp_delay cmp_release delay1 delay2} {
        lappend figures ${name}_ns [expr {1e9 * [dict get $parameters $name]}]
    }
    foreach name {stretch_pga_time stretch_dm_time} {
        lappend figures [string map {_time _us} $name] [expr {1e6 * [dict get $parameters $name]}]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    model::main [info script] {
        foreach {name value} [model::theta_errors $env(SIGNOFF_DIR)] {
            puts [format "%s = %.6g" $name $value]
        }
    }
}
