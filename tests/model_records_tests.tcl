# Tests of the model records script, sourced by run.tcl

source [file join $root benches model_records.tcl]

proc records_case_card {folder {extra ""}} {
    write [file join $folder model_params.inc] [join [list \
        ".model kasdel_model kasdel_channel_model i_fit = 1e-10 vtheta = {vtheta}" \
        "+ a_pr = 0.039387735" \
        "+ tau_pr = 2.5545474e-05" \
        "+ a_pga_high = -58.821273" \
        {*}$extra \
        ".param i_center = 1e-10 t_start = 0.0003 span = 0.075 t_ramp = 0.00055" \
        ""] "\n"]
    return [file join $folder model_params.inc]
}

# A finished case: ON falls 4.005 to 8.005 ms and OFF falls 5.505 to
# 13.505 ms inside a window of 4 ms to 20 ms, which is 4 periods at 250 Hz
proc records_case_run {folder {sine "sine 0.1 250 0.004 0.02"} {stop 0.02}} {
    waveform $folder [growing_pulses 1.005e-3 8 1e-3] [growing_pulses 5.505e-3 5 2e-3] $stop
    write [file join $folder measure.txt] "threshold 1.65\ncount on_events on 0.004 0.02\ncount off_events off 0.004 0.02\noverlap overlaps 0 0.02\n"
    write [file join $folder sine.txt] "$sine\n"
}

test records_card_known_answer {
    set stimulus [records::read_card [records_case_card [scratch]]]
    near [dict get $stimulus i_center] 1e-10 1e-22
    near [dict get $stimulus t_start] 3e-4 1e-12
}

test records_card_garbled_or_missing_fails {
    set folder [scratch]
    must_fail {records::read_card [records_case_card $folder {"+ delta_on = nan"}]} "*not a SPICE number: nan*"
    must_fail {records::read_card [records_case_card $folder {"+ delta_on ="}]} "*unexpected line*"
    write [file join $folder model_params.inc] ".param i_center = 1e-10 t_start = 0.0003\n"
    must_fail {records::read_card [file join $folder model_params.inc]} "*does not begin with the kasdel_model card*"
    write [file join $folder model_params.inc] ".model kasdel_model kasdel_channel_model i_fit = 1e-10\n+ a_pr = 0.04\n.param i_center = 1e-10\n"
    must_fail {records::read_card [file join $folder model_params.inc]} "*sets no t_start*"
    must_fail {records::read_card [file join [scratch] model_params.inc]} "cannot read*"
}

test records_deck_edit_changes_only_the_named_params {
    set lines [split [files::read_text [file join $root benches model_sine.sp]] "\n"]
    set edited [records::set_params $lines {amplitude 0.05 frequency 500}]
    set changed {}
    foreach old $lines new $edited {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    if {$changed ne {{.param amplitude = 0.05} {.param frequency = 500}}} {
        error "changed lines: $changed"
    }
    must_fail {records::set_params $lines {amplitudes 0.05}} "*sets amplitudes 0 times*"
    must_fail {records::set_params [concat $lines {{.param frequency = 200}}] {frequency 500}} "*sets frequency 2 times*"
    # an expression is no plain value to replace
    must_fail {records::set_params $lines {t_count 0.01}} "*sets t_count 0 times*"
}

test records_rate_known_answer {
    set folder [scratch]
    records_case_run $folder
    # 10 events over 16 ms against 4 x 0.1 x 250 / 1 % = 10000 per second
    set result [records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250]
    near [dict get $result on_events] 5 0
    near [dict get $result off_events] 5 0
    near [dict get $result window] 0.016 1e-12
    near [dict get $result rate] 625 1e-9
    near [dict get $result expected] 10000 1e-9
    near [dict get $result error_pct] -93.75 1e-9
}

test records_theta_harmonic_mean_in_both_orders {
    set folder [scratch]
    records_case_run $folder
    # ON at 0.5 % and OFF at 1 % make theta 2/3 %, so 15000 per second
    foreach thetas {{theta_on_pct 0.5 theta_off_pct 1.0} {theta_on_pct 1.0 theta_off_pct 0.5}} {
        set result [records::measure $folder $thetas 0.1 250]
        near [dict get $result expected] 15000 1e-6
    }
}

test records_row_known_answer {
    set result {frequency 100 amplitude 0.2 on_events 155 off_events 156 window 0.04 rate 7775.0 expected 7994.22 error_pct -2.74227}
    set line [records::row frequency $result]
    set expected "frequency           100       0.2       155        156    40.000     7775.0         7994.2     -2.74"
    if {$line ne $expected} {
        error "row '$line'"
    }
    if {[llength [records::heading]] != 9 || [llength $line] != 9} {
        error "heading and row differ in width"
    }
}

test records_short_window_or_run_fails {
    set folder [scratch]
    records_case_run $folder "sine 0.1 250 0.008 0.02"
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "*3 periods, fewer than 4*"
    set folder [scratch]
    records_case_run $folder "sine 0.1 250 0.004 0.02" 0.015
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "*short of 0.02 s*"
}

test records_wrong_case_or_no_events_fails {
    set folder [scratch]
    records_case_run $folder
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.2 250} "*ran amplitude 0.1, not 0.2*"
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 500} "*ran frequency 250.0, not 500*"
    waveform $folder [growing_pulses 1.005e-3 8 1e-3] {}
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "*no off_events*"
}

test records_garbled_or_missing_run_fails {
    set folder [scratch]
    records_case_run $folder "sine 0.1 250 0.004"
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "*expected sine*"
    set folder [scratch]
    records_case_run $folder
    set lines [split [files::read_text [file join $folder events.dat]] "\n"]
    write [file join $folder events.dat] [join [lreplace $lines 10 10 "1e-4 3.3 1e-4 x3.3"] "\n"]
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "*not a number*"
    set folder [scratch]
    records_case_run $folder
    file delete [file join $folder measure.txt]
    must_fail {records::measure $folder {theta_on_pct 1.0 theta_off_pct 1.0} 0.1 250} "cannot read*measure.txt"
}

test records_model_theta_from_the_ramp {
    set run [scratch]
    file mkdir [file join $run ramp] [file join $run sine]
    records_case_card [file join $run sine]
    records_case_card [file join $run ramp]
    waveform [file join $run ramp] [growing_pulses 1.005e-3 8 1e-3] [growing_pulses 1.005e-3 8 0.5e-3]
    write [file join $run ramp measure.txt] "threshold 1.65\ntheta theta_on_pct on 10 0 0.02\ntheta theta_off_pct off -20 0 0.02\n"
    set thetas [records::model_theta $run]
    near [dict get $thetas theta_on_pct] 1.0 1e-6
    near [dict get $thetas theta_off_pct] 1.0 1e-6

    records_case_card [file join $run ramp] {"+ delta_on = 0.3"}
    must_fail {records::model_theta $run} "*ran another model card*"
}

test records_spiceinit_must_load_the_model {
    set config [scratch]
    set run [file join $config spec model_sine tt]
    file mkdir $run [file join $config spice]
    must_fail {records::init_folder $run} "cannot read*.spiceinit"
    write [file join $config spice .spiceinit] "set num_threads=1\nosdi /opt/pdk/psp103.osdi\n"
    must_fail {records::init_folder $run} "*loads no kasdel_channel.osdi"
    write [file join $config spice .spiceinit] "set num_threads=1\nosdi '/work/build/kasdel_channel.osdi'\n"
    if {[records::init_folder $run] ne [file join $config spice]} {
        error "init folder [records::init_folder $run]"
    }
}

# started on a folder without a fitted card, the script must exit non-zero
# and write no records
test records_script_without_card_exits_nonzero {
    set folder [scratch]
    script_must_fail [list tclsh [file join $::root benches model_records.tcl] $folder] \
        "model_records.tcl: *holds no fitted card*"
    if {[file exists [file join $folder records.txt]]} {
        error "records.txt written"
    }
}
