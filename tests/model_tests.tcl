# Tests of the model fit and the model benches' figures, sourced by run.tcl

source [file join $root benches model_theta.tcl]
source [file join $root benches model_sine.tcl]

# wrdata rows: the scale before every vector
proc model_case_write {path scale vectors} {
    set rows {}
    foreach index [lsearch -all $scale *] {
        set row {}
        foreach vector $vectors {
            lappend row [lindex $scale $index] [lindex $vector $index]
        }
        lappend rows [join [lmap value $row {format %.12e $value}] " "]
    }
    write $path "[join $rows \n]\n"
}

proc model_case_frequencies {} {
    set frequencies {}
    for {set index -40} {$index <= 120} {incr index} {
        lappend frequencies [expr {10 ** ($index / 20.0)}]
    }
    return $frequencies
}

# band-pass gain (jf/fh) / (1 + jf/fh) / (1 + jf/fl), as real and imaginary lists
proc model_case_band {gain high low} {
    set reals {}
    set imaginaries {}
    foreach frequency [model_case_frequencies] {
        set x [expr {$frequency / $high}]
        set y [expr {$frequency / $low}]
        # jx / ((1 + jx)(1 + jy)) = jx / ((1 - xy) + j(x + y))
        set a [expr {1 - $x * $y}]
        set b [expr {$x + $y}]
        set norm [expr {$a * $a + $b * $b}]
        lappend reals [expr {$gain * $x * $b / $norm}]
        lappend imaginaries [expr {$gain * $x * $a / $norm}]
    }
    return [list $reals $imaginaries]
}

# a comparator sweep from start to stop whose output is high past edge
proc model_case_sweep {start stop edge high_side} {
    set step [expr {$stop > $start ? 1e-4 : -1e-4}]
    set count [expr {int(round(($stop - $start) / $step))}]
    set inputs {}
    set outputs {}
    for {set index 0} {$index <= $count} {incr index} {
        set input [expr {$start + $index * $step}]
        lappend inputs $input
        if {$high_side eq "above"} {
            lappend outputs [expr {$input > $edge ? 3.3 : 0.0}]
        } else {
            lappend outputs [expr {$input < $edge ? 3.3 : 0.0}]
        }
    }
    return [list $inputs $outputs]
}

test model_columns_known_answer {
    set folder [scratch]
    model_case_write [file join $folder case.dat] {0 1 2 3} {{1 2 3 4} {5 6 7 8}}
    lassign [model::read_columns [file join $folder case.dat] 2] scale first second
    if {$scale ne {0.000000000000e+00 1.000000000000e+00 2.000000000000e+00 3.000000000000e+00}} {
        error "scale $scale"
    }
    near [lindex $first 2] 3 0
    near [lindex $second 3] 8 0
}

test model_columns_garbled_fail {
    set folder [scratch]
    write [file join $folder nan.dat] "0 1 0 2\n1 nan 1 3\n2 1 2 4\n"
    must_fail {model::read_columns [file join $folder nan.dat] 2} "*not a number: nan*"
    write [file join $folder short.dat] "0 1 0 2\n1 1 1\n2 1 2 4\n"
    must_fail {model::read_columns [file join $folder short.dat] 2} "*expected 4 columns, got 3*"
    write [file join $folder empty.dat] ""
    must_fail {model::read_columns [file join $folder empty.dat] 2} "*holds no data*"
    must_fail {model::read_columns [file join $folder missing.dat] 2} "cannot read*"
}

test model_spice_numbers {
    near [model::spice_number 0.55m x] 0.55e-3 1e-15
    near [model::spice_number 100p x] 100e-12 1e-24
    near [model::spice_number 1Meg x] 1e6 1e-6
    near [model::spice_number -2.5e-3 x] -2.5e-3 1e-15
    must_fail {model::spice_number 0.5mm x} "*not a SPICE number*"
    must_fail {model::spice_number {{span}} x} "*not a SPICE number*"
}

test model_deck_params_known_answer {
    set folder [scratch]
    write [file join $folder deck.sp] "Title line\n.param span = 0.075\n.PARAM t_ramp=0.55m gain_level = 1\n.param rate = {span / t_ramp}\n+ extra = 2\n"
    set params [model::deck_params [file join $folder deck.sp]]
    near [dict get $params span] 0.075 1e-12
    near [dict get $params t_ramp] 0.55e-3 1e-15
    near [dict get $params gain_level] 1 0
    if {[dict exists $params rate]} {
        error "kept an expression"
    }
    near [dict get $params extra] 2 0
    must_fail {model::need $params i_center deck.sp} "deck.sp sets no i_center"
}

test model_theta_ramp_from_the_decks {
    set ramp [model::theta_ramp]
    foreach name {i_center t_start span t_ramp} {
        if {![dict exists $ramp $name] || [dict get $ramp $name] <= 0} {
            error "no positive $name in $ramp"
        }
    }
}

test model_slopes_known_answer {
    set currents {50e-12 80e-12 100e-12 150e-12 200e-12}
    set volts [lmap current $currents {expr {1.0 + 0.0394 * log($current)}}]
    near [model::log_slope $currents $volts] 0.0394 1e-9
    near [model::slope {0 1 2 3} {1 0.5 0 -0.5}] -0.5 1e-12
    must_fail {model::log_slope {0 1e-12 2e-12} {1 2 3}} "*not positive*"
    must_fail {model::slope {1 2} {1 2}} "*at least 3 pairs*"
    must_fail {model::slope {1 1 1} {1 2 3}} "*single x*"
}

test model_response_known_answer_in_both_signs {
    foreach gain {-58.8 13.6} {
        lassign [model_case_band $gain 0.05 1.2e4] reals imaginaries
        set response [model::response [model_case_frequencies] $reals $imaginaries]
        near [dict get $response gain] $gain [expr {abs($gain) * 1e-3}]
        near [dict get $response high_pass] 0.05 0.003
        near [dict get $response low_pass] 1.2e4 700
    }
}

test model_response_without_high_pass {
    lassign [model_case_band -16 1e-12 1e4] reals imaginaries
    set response [model::response [model_case_frequencies] $reals $imaginaries]
    near [dict get $response high_pass] 0 1e-9
    near [dict get $response gain] -16 1e-6
}

test model_response_bad_input_fails {
    lassign [model_case_band -16 0.05 1e9] reals imaginaries
    must_fail {model::response [model_case_frequencies] $reals $imaginaries} "*stays within 3 dB*"
    set zeros [lrepeat [llength [model_case_frequencies]] 0.0]
    must_fail {model::response [model_case_frequencies] $zeros $zeros} "*response is zero*"
    # a peak at 90 degrees has no sign
    lassign [model_case_band -16 0.05 1e4] reals imaginaries
    must_fail {model::response [model_case_frequencies] $imaginaries $reals} "*45 degrees*"
}

test model_comparator_known_answers_in_both_directions {
    # ON: rises at +3 mV sweeping up, falls at -2 mV sweeping back
    set up [model_case_sweep -0.04 0.04 0.003 above]
    set down [model_case_sweep 0.04 -0.04 -0.002 above]
    lassign [model::comparator $up $down 1.65] trip hysteresis
    near $trip 0.003 6e-5
    near $hysteresis 0.005 1e-4
    # OFF: rises at -4 mV sweeping down, falls at +1 mV sweeping back
    set down [model_case_sweep 0.04 -0.04 -0.004 below]
    set up [model_case_sweep -0.04 0.04 0.001 below]
    lassign [model::comparator $down $up 1.65] trip hysteresis
    near $trip -0.004 6e-5
    near $hysteresis 0.005 1e-4
}

test model_comparator_bad_sweeps_fail {
    set flat [list {0 1 2 3} {0 0 0 0}]
    set up [model_case_sweep -0.04 0.04 0.003 above]
    must_fail {model::comparator $flat $up 1.65} "*crosses*0 times*"
    set twice [list {0 1 2 3 4} {0 3.3 0 3.3 3.3}]
    must_fail {model::comparator $twice $up 1.65} "*2 times*"
    # a release 5 mV past the trip point is no hysteresis
    set down [model_case_sweep 0.04 -0.04 0.008 above]
    must_fail {model::comparator $up $down 1.65} "*past the trip point*"
}

# handshake.dat columns for two ON events and one OFF event with known timing
proc model_case_handshake {} {
    set times {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend times [expr {$index * 50e-9}]
    }
    # name {{rise fall} ...}, high between rise and fall
    set pulses {
        cmp_on {{20e-6 21e-6} {60e-6 61e-6}}
        cmp_off {{100e-6 101e-6}}
        phi_h {{20.5e-6 20.6e-6} {60.5e-6 60.6e-6}}
        phi_l {{100.5e-6 100.6e-6}}
        phi_s {{20.65e-6 21.9e-6} {60.65e-6 61.9e-6} {100.65e-6 101.9e-6}}
        ack_n {{0 20.6e-6} {20.8e-6 60.6e-6} {60.8e-6 100.6e-6} {100.8e-6 1}}
        rst {{0 1e-6}}
        rst_pga {{0 41e-6}}
        rst_dm {{0 11e-6}}
        req_on_n {{0 1}}
        req_off_n {{0 1}}
    }
    set columns [list $times]
    foreach {name edges} $pulses {
        set column {}
        foreach time $times {
            set level 0.0
            foreach pulse $edges {
                lassign $pulse rise fall
                if {$time >= $rise && $time < $fall} {
                    set level 3.3
                }
            }
            lappend column $level
        }
        lappend columns $column
    }
    return $columns
}

test model_handshake_known_answer {
    set timing [model::handshake [model_case_handshake] 3.3]
    # edges fall between samples, so each crossing is within a sample of the pulse edge
    near [dict get $timing delay1] 0.5e-6 0.06e-6
    near [dict get $timing delay2] 1.1e-6 0.06e-6
    near [dict get $timing phi_s_width] 1.25e-6 0.06e-6
    near [dict get $timing stretch_pga] 40e-6 0.06e-6
    near [dict get $timing stretch_dm] 10e-6 0.06e-6
}

test model_handshake_missing_events_fail {
    set columns [model_case_handshake]
    set flat [lrepeat [llength [lindex $columns 0]] 0.0]
    must_fail {model::handshake [lreplace $columns 7 7 $flat] 3.3} "rst never falls"
    must_fail {model::handshake [lreplace $columns 8 8 [lrepeat [llength $flat] 3.3]] 3.3} "rst_pga never falls*"
    must_fail {model::handshake [lreplace $columns 3 4 $flat $flat] 3.3} "*give Delay1, need 2"
    must_fail {model::handshake [lreplace $columns 1 1 $flat] 3.3} "no cmp_on rise before*"
}

# A comparator's overdrive stepping from -20 mV to +10 mV at 2 us and its
# output rising to supply at trip, in 10 ns steps to 8 us: times, overdrive,
# output
proc model_case_step {supply trip} {
    set times {}
    set overdrive {}
    set output {}
    for {set index 0} {$index <= 800} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        lappend overdrive [expr {$time < 2e-6 ? -0.02 : 0.01}]
        lappend output [expr {$time < $trip ? 0.0 : $supply}]
    }
    return [list $times $overdrive $output]
}

test model_comparator_delay_known_answer {
    lassign [model_case_step 3.3 2.85e-6] times overdrive output
    near [model::comparator_delay [list $times $overdrive $output] 3.3] 0.85e-6 0.011e-6
    lassign [model_case_step 3.0 3.25e-6] times overdrive output
    near [model::comparator_delay [list $times $overdrive $output] 3.0] 1.25e-6 0.011e-6
    must_fail {model::comparator_delay [list $times $overdrive [lrepeat 801 0.0]] 3.3} "*never trips*"
    must_fail {model::comparator_delay [list $times [lrepeat 801 -0.02] $output] 3.3} "*never crosses*"
}

test model_signs {
    model::check_signs {a_pr 0.039 a_sf 1.0 a_pga_high -58.8 a_dm -13.7}
    must_fail {model::check_signs {a_pr 0.039 a_sf 1.0 a_pga_high 58.8 a_dm -13.7}} "*would not raise vdm"
}

test model_params_file {
    set folder [scratch]
    set path [file join $folder model_params.inc]
    model::write_params $path {a_pr 0.0394 a_dm -13.7} {i_center 1e-10 span 0.075}
    set text [files::read_text $path]
    foreach line {
        ".model kasdel_model kasdel_channel_model i_fit = 1e-10 vtheta = {vtheta}"
        "+ a_pr = 0.0394"
        "+ a_dm = -13.7"
        ".param i_center = 1e-10 span = 0.075"
    } {
        if {[string first $line $text] < 0} {
            error "no line '$line' in:\n$text"
        }
    }
}

test model_percent_error_known_answer_and_sign {
    near [model::percent_error 1.1 1.0] 10.0 1e-9
    near [model::percent_error 0.95 1.0] -5.0 1e-9
    must_fail {model::percent_error 1.0 0} "*must be positive*"
}

test model_sine_rate_known_answer {
    # 4 periods at 100 Hz, amplitude 0.2, theta 1 %: 80 events a period
    lassign [model::rate_error 160 160 0.2 100 0.01 0.05 1.0 1.0] error rate expected
    near $expected 8000 1e-6
    near $rate 8000 1e-6
    near $error 0 1e-9
    # ON at 1 % and OFF at 2 % send 80 and 40 events a period, in either order
    foreach {on off theta_on theta_off} {160 80 1.0 2.0 80 160 2.0 1.0} {
        lassign [model::rate_error $on $off 0.2 100 0.01 0.05 $theta_on $theta_off] error
        near $error 0 1e-9
    }
    lassign [model::rate_error 144 144 0.2 100 0.01 0.05 1.0 1.0] error
    near $error -10 1e-9
    must_fail {model::rate_error 1 1 0.2 100 0 1 0 1.0} "*must be positive*"
}

test model_sine_file {
    set folder [scratch]
    write [file join $folder sine.txt] "sine 0.2 100 0.0013 0.0413\n"
    lassign [model::read_sine [file join $folder sine.txt]] amplitude frequency start stop
    near $amplitude 0.2 0
    near $stop 0.0413 1e-12
    write [file join $folder sine.txt] "sine 0.2 100 0.0013\n"
    must_fail {model::read_sine [file join $folder sine.txt]} "*expected sine*"
    write [file join $folder sine.txt] "sine 0.2 100 0.05 0.01\n"
    must_fail {model::read_sine [file join $folder sine.txt]} "*must be positive*"
}

test model_simulate_needs_signoff {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {model::simulate benches/model_front.sp [scratch]} message]
    array set ::env $saved
    if {!$status || ![string match "*is not set*" $message]} {
        error "expected a failure for want of signoff, got: $message"
    }
}

test model_fit_missing_files_fail {
    set folder [scratch]
    must_fail {model::parameters $folder $folder} "cannot read*"
    must_fail {model::block_parameters $folder} "cannot read*"
    must_fail {model::loop_parameters $folder} "cannot read*"
}

# delay.dat of a comparator that trips 0.85 us after its step at 2 us
proc model_case_delay {path supply {trip 2.85e-6}} {
    lassign [model_case_step $supply $trip] times overdrive output
    model_case_write $path $times [list $overdrive $output [lrepeat 801 $supply]]
}

test model_delay_run_known_answer {
    set path [file join [scratch] delay.dat]
    model_case_delay $path 3.3
    lassign [model::delay_run $path] supply delay
    near $supply 3.3 0
    near $delay 0.85e-6 0.011e-6
    model_case_delay $path 3.0 3.25e-6
    lassign [model::delay_run $path] supply delay
    near $supply 3.0 0
    near $delay 1.25e-6 0.011e-6
}

test model_delay_run_bad_input_fails {
    set folder [scratch]
    set path [file join $folder delay.dat]
    model_case_delay $path 0.0
    must_fail {model::delay_run $path} "*supply of 0 V"
    model_case_write $path {0 1e-6 2e-6} {{-0.02 0.01 0.01} {0 3.3 3.3}}
    must_fail {model::delay_run $path} "*expected 6 columns, got 4*"
    write $path "0 -0.02 0 0 0 3.3
1e-6 0.01 1e-6 x 1e-6 3.3
2e-6 0.01 2e-6 3.3 2e-6 3.3
"
    must_fail {model::delay_run $path} "*not a number: x*"
    must_fail {model::delay_run [file join $folder missing.dat]} "cannot read*"
}

# a loop run: the dumps of dump_fit_tests.tcl and the handshake case above
# a loop run with its dumps, the wrong-polarity windows and request lines
# that never overlap (or that overlap once, with overlap 1)
proc model_case_loop {folder dumps {overlap 0}} {
    dump_case::write_run $folder $dumps
    dump_case::add_recipe $folder "wrong off 0 45e-6\nwrong on 55e-6 90e-6\nrequests 0 1\n"
    waveform $folder {{20e-6 21e-6}} [expr {$overlap ? {{20.5e-6 22e-6}} : {{50e-6 51e-6}}}] 1e-4 1e-7
    model_case_write [file join $folder timing.dat] [lindex [model_case_handshake] 0] \
        [lrange [model_case_handshake] 1 end]
}

test model_loop_parameters_known_answer {
    set folder [scratch]
    model_case_loop $folder [dump_case::mixed]
    set loop [model::loop_parameters $folder]
    near [dict get $loop delta_on] 0.322 1e-6
    near [dict get $loop delta_off] 0.306 1e-6
    near [dict get $loop cmp_release] 0.31e-6 1e-10
    # 1.25 us of phi_s leaves 0.6 % on Crst
    near [dict get $loop tau_dump] [expr {1.25e-6 / log(100 / 0.6)}] 0.02e-6
    near [dict get $loop delay1] 0.5e-6 0.06e-6
    near [dict get $loop delay2] 1.1e-6 0.06e-6
    near [dict get $loop stretch_pga_time] 40e-6 0.06e-6
    near [dict get $loop stretch_dm_time] 10e-6 0.06e-6
    near [dict get $loop dumps_on] 3 0
    near [dict get $loop dumps_off] 3 0
    near [dict get $loop loop_wrong_dumps] 0 0
    near [dict get $loop loop_overlaps] 0 0
}

# the slowest comparator release is kept, wherever it comes
test model_loop_release_worst_in_both_orders {
    foreach slow {0 5} {
        set dumps {}
        foreach dump [dump_case::mixed] index {0 1 2 3 4 5} {
            lappend dumps [dict replace $dump release [expr {$index == $slow ? 0.45e-6 : 0.2e-6}]]
        }
        set folder [scratch]
        model_case_loop $folder $dumps
        near [dict get [model::loop_parameters $folder] cmp_release] 0.45e-6 1e-10
    }
}

test model_loop_bad_input_fails {
    set folder [scratch]
    model_case_loop $folder [dump_case::mixed]
    file delete [file join $folder timing.dat]
    must_fail {model::loop_parameters $folder} "cannot read*timing.dat"
    write [file join $folder timing.dat] "0 0 0 0
"
    must_fail {model::loop_parameters $folder} "*expected 22 columns, got 4*"
    set folder [scratch]
    model_case_loop $folder [lrange [dump_case::mixed] 0 4]
    must_fail {model::loop_parameters $folder} "found 2 OFF dumps*"
    # a wrong-polarity dump or overlapping requests void the fit, and a
    # deck that asks for neither count gives no fit
    set folder [scratch]
    model_case_loop $folder [linsert [dump_case::mixed] 0 [dump_case::dump off 10e-6]]
    must_fail {model::loop_parameters $folder} "*dump.dat: 1 dumps of the wrong polarity"
    set folder [scratch]
    model_case_loop $folder [dump_case::mixed] 1
    must_fail {model::loop_parameters $folder} "*dump.dat: 1 times both requests were low"
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    model_case_write [file join $folder timing.dat] [lindex [model_case_handshake] 0] \
        [lrange [model_case_handshake] 1 end]
    must_fail {model::loop_parameters $folder} "*dump.txt asks for no wrong_dumps"
}

test model_parameters_merge_blocks_and_loop {
    # a loop run beside a block run that lacks its files names the first missing one
    set folder [scratch]
    model_case_loop $folder [dump_case::mixed]
    must_fail {model::parameters [scratch] $folder} "cannot read*front_dc.dat"
}

# a theta deck and its ramp include, as the real ones are laid out
proc model_case_theta_files {folder include_text {deck_extra ""}} {
    write [file join $folder theta.inc] $include_text
    write [file join $folder deck.sp] "Theta case\n.param span = 0.075\n.include benches/parts/theta.inc\n$deck_extra.end\n"
    return [list [file join $folder deck.sp] [file join $folder theta.inc]]
}

test model_transistor_deck_known_answer {
    set folder [scratch]
    set include "vdd vdd 0 3.3\n.control\nsave v(a)\n+ v(b)\ntran 100n 1m 0 200n\nwrdata events.dat v(a)\n.endc\n"
    set lines [model::transistor_deck {*}[model_case_theta_files $folder $include]]
    if {[lindex $lines 0] ne "Theta case" || [lindex $lines end] ne ".end"} {
        error "title or end moved: [lindex $lines 0] / [lindex $lines end]"
    }
    set tran [lsearch -exact $lines "tran 100n 1m 0 200n"]
    if {[lindex $lines [expr {$tran - 3}]] ni [lsearch -all -inline -glob $lines "save v(xrig.xchannel.vg)*"]} {
        error "no save just before the tran line"
    }
    if {![string match "wrdata dump.dat v(xrig.xchannel.vdm) *" [lindex $lines [expr {$tran + 1}]]]} {
        error "no dump.dat right after the tran line: [lindex $lines [expr {$tran + 1}]]"
    }
    # with the added lines taken out, the deck and its include are there line for line
    set added [lsearch -all -regexp $lines {^(\+ v\(xrig|\+ v\(rst|\+ v\(xrig|save v\(xrig|wrdata (dump|timing)\.dat|let (supply_level|t_judged)|echo ".*" >>? dump\.txt)}]
    set kept {}
    foreach line $lines index [lsearch -all $lines *] {
        if {$index ni $added} {
            lappend kept $line
        }
    }
    set expected [list "Theta case" ".param span = 0.075" "vdd vdd 0 3.3" ".control" "save v(a)" "+ v(b)" \
        "tran 100n 1m 0 200n" "wrdata events.dat v(a)" ".endc" ".end"]
    if {$kept ne $expected} {
        error "kept:\n[join $kept \n]"
    }
    if {[llength $added] != 18} {
        error "added [llength $added] lines, expected 18"
    }
    foreach line {{echo "wrong off $&t_settle_up $&t_peak" >> dump.txt}
        {echo "wrong on $&t_settle_down $&t_stop" >> dump.txt} {echo "requests 0 $&t_stop" >> dump.txt}} {
        if {[lsearch -exact $lines $line] < 0} {
            error "missing: $line"
        }
    }
    if {[lsearch -exact $lines {echo "window off $&t_peak $&t_judged" >> dump.txt}] < 0} {
        error "the OFF window does not end before the run"
    }
}

test model_transistor_deck_keeps_the_real_tran_line {
    set deck [file join $::root benches theta_high.sp]
    set include [file join $::root benches parts theta.inc]
    set lines [model::transistor_deck $deck $include]
    set original [lsearch -all -inline -regexp [split [files::read_text $include] "\n"] {^\s*tran\s}]
    set built [lsearch -all -inline -regexp $lines {^\s*tran\s}]
    if {[llength $original] != 1 || $built ne $original} {
        error "tran lines: $built against $original"
    }
    foreach line [split [files::read_text $include] "\n"] {
        if {[string trim $line] ne "" && [lsearch -exact $lines $line] < 0} {
            error "lost the line '$line'"
        }
    }
}

test model_transistor_deck_bad_files_fail {
    set folder [scratch]
    must_fail {model::transistor_deck {*}[model_case_theta_files $folder ".control\nwrdata x.dat v(a)\n.endc\n"]} "*0 tran lines, not 1"
    must_fail {model::transistor_deck {*}[model_case_theta_files $folder ".control\ntran 1n 1u\ntran 1n 2u\n.endc\n"]} "*2 tran lines, not 1"
    must_fail {model::transistor_deck {*}[model_case_theta_files $folder ".control\ntran 1n 1u\n.endc\n" ".include benches/parts/theta.inc\n"]} "*includes theta.inc 2 times, not once"
    write [file join $folder deck.sp] "Theta case\n.end\n"
    must_fail {model::transistor_deck [file join $folder deck.sp] [file join $folder theta.inc]} "*includes theta.inc 0 times, not once"
    must_fail {model::transistor_deck [file join $folder deck.sp] [file join $folder missing.inc]} "cannot read*"
}

test model_run_reaches_its_stop {
    set folder [scratch]
    set path [file join $folder events.dat]
    write $path "0 3.3 0 3.3\n0.7e-3 3.3 0.7e-3 3.3\n1.4e-3 3.3 1.4e-3 3.3\n\n"
    near [model::check_reached $path 1.4e-3] 1.4e-3 0
    must_fail {model::check_reached $path 1.5e-3} "*stops at 0.0014 s, short of 0.0015 s"
    write $path "0 3.3 0 3.3\n0.7e-3 3.3 0.7e-3 3.3\n"
    must_fail {model::check_reached $path 1.4e-3} "*stops at 0.0007 s*"
    write $path "0 3.3 0 3.3\nabort\n"
    must_fail {model::check_reached $path 1.4e-3} "*ends in no time*"
    write $path ""
    must_fail {model::check_reached $path 1.4e-3} "*ends in no time*"
    must_fail {model::check_reached [file join $folder missing.dat] 1.4e-3} "cannot read*"
}

# started by hand, where no signoff run has set its folder, the bench must exit non-zero
test model_scripts_exit_nonzero_outside_signoff {
    foreach script {model_theta.tcl model_sine.tcl} {
        script_must_fail [list env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
            tclsh [file join $::root benches $script]] "$script: *" "* = *"
    }
}
