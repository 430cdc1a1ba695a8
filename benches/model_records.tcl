#!/usr/bin/env tclsh
# Long records of the channel model: event rate against sinusoid frequency and amplitude

source [file join [file dirname [file normalize [info script]]] model_sine.tcl]

namespace eval records {
    variable frequencies {100 200 500 1000 2000 5000 10000}
    variable amplitudes {0.025 0.05 0.1 0.2 0.4}
    # amplitude of the frequency record and frequency of the amplitude record
    variable amplitude 0.2
    variable frequency 100
    # shortest counting window, in periods of the sinusoid
    variable least_periods 4
    variable deck benches/model_sine.sp
    variable columns {record frequency_hz amplitude on_events off_events window_ms rate_per_s expected_per_s error_pct}
}

# The fitted card as model_sine writes it: the model line, its parameter
# lines and the .param line of the stimulus, which must set i_center and
# t_start. Returns the stimulus parameters.
proc records::read_card {path} {
    set lines [split [string trimright [files::read_text $path] "\n"] "\n"]
    if {![regexp {^\.model\s+kasdel_model\s+kasdel_channel_model\s} [lindex $lines 0]]} {
        error "$path does not begin with the kasdel_model card"
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            model::spice_number $value "$path: $name"
            incr count
        } elseif {![regexp {^\.param\s} $line]} {
            error "$path: unexpected line '$line'"
        }
    }
    if {$count == 0} {
        error "$path holds no fitted parameter"
    }
    set stimulus [model::deck_params $path]
    foreach name {i_center t_start} {
        model::need $stimulus $name [file tail $path]
    }
    return $stimulus
}

# deck lines with each named .param line set to a new value
proc records::set_params {lines values} {
    dict for {name value} $values {
        set places [lsearch -all -regexp $lines "^\\s*\\.param\\s+$name\\s*=\\s*\[^\\s{}\]+\\s*\$"]
        if {[llength $places] != 1} {
            error "the deck sets $name [llength $places] times as a plain .param, not once"
        }
        lset lines [lindex $places 0] ".param $name = $value"
    }
    return $lines
}

# The model's theta from the ramp that model_sine ran, whose card must be
# the one the records use
proc records::model_theta {run_folder} {
    set ramp [file join $run_folder ramp]
    set card [files::read_text [file join $run_folder sine model_params.inc]]
    if {[files::read_text [file join $ramp model_params.inc]] ne $card} {
        error "$ramp ran another model card than [file join $run_folder sine]"
    }
    set figures [model::theta $ramp]
    foreach name {theta_on_pct theta_off_pct} {
        if {![dict exists $figures $name]} {
            error "$ramp gives no $name"
        }
    }
    return [dict filter $figures key theta_*]
}

# The .spiceinit that signoff wrote for the configuration, beside spec/,
# which must load the channel model
proc records::init_folder {run_folder} {
    set folder [file join [file dirname [file dirname [file dirname $run_folder]]] spice]
    set text [files::read_text [file join $folder .spiceinit]]
    if {![regexp -line {^\s*osdi\s+.*kasdel_channel\.osdi} $text]} {
        error "[file join $folder .spiceinit] loads no kasdel_channel.osdi"
    }
    return $folder
}

# One case from a finished run in folder: counts, window and rate against
# 4Af/theta, for the amplitude and frequency asked for
proc records::measure {folder thetas amplitude frequency} {
    variable least_periods
    lassign [model::read_sine [file join $folder sine.txt]] run_amplitude run_frequency start stop
    foreach {name asked ran} [list amplitude $amplitude $run_amplitude frequency $frequency $run_frequency] {
        if {abs($ran - $asked) > 1e-9 * abs($asked)} {
            error "$folder ran $name $ran, not $asked"
        }
    }
    if {($stop - $start) * $frequency < $least_periods * (1 - 1e-6)} {
        error "$folder counts over [format %.4g [expr {($stop - $start) * $frequency}]] periods, fewer than $least_periods"
    }
    model::check_reached [file join $folder events.dat] $stop

    set counts [model::theta $folder]
    foreach name {on_events off_events} {
        if {![dict exists $counts $name] || [dict get $counts $name] == 0} {
            error "$folder: no $name in the window"
        }
    }
    set on [dict get $counts on_events]
    set off [dict get $counts off_events]
    lassign [model::rate_error $on $off $amplitude $frequency $start $stop \
        [dict get $thetas theta_on_pct] [dict get $thetas theta_off_pct]] error rate expected
    return [dict create frequency $frequency amplitude $amplitude on_events $on off_events $off \
        window [expr {$stop - $start}] rate $rate expected $expected error_pct $error]
}

proc records::heading {} {
    variable columns
    return [format "%-10s %12s %9s %9s %10s %9s %10s %14s %9s" {*}$columns]
}

proc records::row {record result} {
    return [format "%-10s %12.6g %9.4g %9d %10d %9.3f %10.1f %14.1f %9.2f" $record \
        [dict get $result frequency] [dict get $result amplitude] \
        [dict get $result on_events] [dict get $result off_events] \
        [expr {1e3 * [dict get $result window]}] [dict get $result rate] \
        [dict get $result expected] [dict get $result error_pct]]
}

# Run the deck for one case in its own folder, with the card copied in and
# the header and block netlist of the model_sine run included
proc records::run_case {run_folder lines thetas amplitude frequency folder} {
    variable deck
    file delete -force $folder
    file mkdir $folder
    file copy [file join $run_folder sine model_params.inc] $folder
    set lines [set_params $lines [dict create amplitude $amplitude frequency $frequency]]
    model::run_lines $lines model_sine $deck $folder
    return [measure $folder $thetas $amplitude $frequency]
}

proc records::cases {} {
    variable frequencies
    variable amplitudes
    variable amplitude
    variable frequency
    set cases {}
    foreach value $frequencies {
        lappend cases [list frequency $value $amplitude]
    }
    foreach value $amplitudes {
        lappend cases [list amplitude $frequency $value]
    }
    return $cases
}

proc records::main {run_folder records_file} {
    variable deck
    global env
    set run_folder [file normalize $run_folder]
    set records_file [file normalize $records_file]
    file delete -force $records_file
    if {![file readable [file join $run_folder sine model_params.inc]]} {
        error "$run_folder holds no fitted card (sine/model_params.inc)"
    }
    read_card [file join $run_folder sine model_params.inc]
    set thetas [model_theta $run_folder]

    # The run folder's own header and netlist stand in for signoff's, so the
    # records run at the corner, options and seed that the card was fitted at.
    foreach {setting name} {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST cells.spice} {
        set path [file join $run_folder $name]
        files::read_text $path
        set env($setting) $path
    }
    set env(SPICE_USERINIT_DIR) [init_folder $run_folder]
    set lines [split [files::read_text [file join $model::project $deck]] "\n"]

    set theta [expr {2.0 / (100.0 / [dict get $thetas theta_on_pct] + 100.0 / [dict get $thetas theta_off_pct])}]
    set header [list \
        "# channel model, sinusoid in ln(photocurrent), high range, corner [file tail $run_folder]" \
        "# card and ramp from $run_folder" \
        [format "# model theta ON %.4f %%, OFF %.4f %%, harmonic mean %.4f %%" \
            [dict get $thetas theta_on_pct] [dict get $thetas theta_off_pct] [expr {100 * $theta}]] \
        [heading]]
    puts [join $header "\n"]

    # the case both records share runs once
    set cases_folder [file rootname $records_file]
    set results [dict create]
    set failures [dict create]
    set rows {}
    foreach case [cases] {
        lassign $case record frequency amplitude
        set key "${frequency}hz_$amplitude"
        if {[dict exists $failures $key]} {
            continue
        }
        if {![dict exists $results $key]} {
            if {[catch {run_case $run_folder $lines $thetas $amplitude $frequency \
                    [file join $cases_folder $key]} result]} {
                dict set failures $key $result
                puts stderr "$key failed: $result"
                continue
            }
            dict set results $key $result
        }
        set line [row $record [dict get $results $key]]
        puts $line
        flush stdout
        lappend rows $line
    }
    if {[dict size $failures] > 0} {
        set runs [expr {[dict size $failures] + [dict size $results]}]
        error "[dict size $failures] of $runs runs failed, no records written"
    }

    set handle [open $records_file w]
    puts $handle [join [concat $header $rows] "\n"]
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: [file tail [info script]] RUN_FOLDER ?RECORDS_FILE?   (RUN_FOLDER: spec/model_sine/tt of a signoff run)"
        exit 2
    }
    set records_file [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join [lindex $argv 0] records.txt]}]
    model::main [info script] {records::main [lindex $argv 0] $records_file}
}
