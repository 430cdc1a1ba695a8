#!/usr/bin/env tclsh
# Tests of the project's own measurement scripts.  Cases named in
# tests/known_misses are reported as misses and do not fail the run.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches events.tcl]
source [file join $root rtl run_logic.tcl]
source [file join $root flow run.tcl]
source [file join $root benches nodeset.tcl]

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

# A command line that must exit non-zero with output matching pattern and,
# where forbidden is given, no output matching it (a figure printed anyway)
proc script_must_fail {command pattern {forbidden ""}} {
    set status [catch {exec {*}$command 2>@1} output]
    if {$status == 0} {
        error "exited 0 with: $output"
    }
    if {![string match $pattern $output]} {
        error "failed for another reason: $output"
    }
    if {$forbidden ne "" && [string match $forbidden $output]} {
        error "printed a figure anyway: $output"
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

test ratio_known_answer_in_both_orders {
    set folder [scratch]
    # falling edges 1 ms apart for ON and 2 ms apart for OFF at the same rate
    waveform $folder [growing_pulses 1.005e-3 8 1e-3] [growing_pulses 1.505e-3 8 2e-3] 0.02
    set text "threshold 1.65\ntheta on_pct on 10 0 0.02\ntheta off_pct off 10 0 0.02\n"
    set figures [measure $folder "${text}ratio off_over_on off_pct on_pct\nratio on_over_off on_pct off_pct\n"]
    near [figure $figures off_over_on] 2.0 1e-6
    near [figure $figures on_over_off] 0.5 1e-6
}

test ratio_unknown_figure_and_zero_fail {
    set folder [scratch]
    waveform $folder [growing_pulses 1.005e-3 5 1e-3] {}
    must_fail {measure $folder "threshold 1.65\ncount on on 0 0.02\nratio r on off\n"} "*unknown figure off*"
    must_fail {measure $folder "threshold 1.65\ncount on on 0 0.02\ncount off off 0 0.02\nratio r on off\n"} "*zero off*"
    must_fail {measure $folder "threshold 1.65\ncount on on 0 0.02\nratio r on\n"} "*ratio takes*"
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

test nan_in_waveform_fails {
    set folder [scratch]
    waveform $folder {{2e-3 3e-3}} {}
    set path [file join $folder events.dat]
    set lines [split [string trimright [files::read_text $path] \n] \n]
    lset lines 5 [lreplace [lindex $lines 5] 1 1 nan]
    write $path "[join $lines \n]\n"
    write [file join $folder measure.txt] "threshold 1.65\ncount on_events on 0 1\n"
    must_fail {events::run $folder} "*line 6: not a number: nan"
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

# logic bench output

proc logic_case {name} {
    return [files::read_text [file join $::here cases logic $name]]
}

test logic_known_answer {
    lassign [logic::parse [logic_case handshake.log]] checks failures
    near $checks 40 0
    near $failures 1 0
    lassign [logic::total [list [logic_case handshake.log] [logic_case reset.log]]] checks failures
    near $checks 57 0
    near $failures 3 0
}

test logic_clean_bench {
    lassign [logic::parse "RESULT checks 352 failures 0\n"] checks failures
    near $checks 352 0
    near $failures 0 0
}

test logic_missing_log_fails {
    must_fail {files::read_text [file join [scratch] aer_ack_tb.log]} "cannot read*"
}

test logic_empty_output_fails {
    must_fail {logic::parse ""} "no RESULT line"
}

test logic_stopped_bench_fails {
    must_fail {logic::total [list [logic_case handshake.log] [logic_case stopped.log]]} "no RESULT line"
}

test logic_garbled_count_fails {
    must_fail {logic::parse [logic_case garbled.log]} "not a count: 4O"
}

test logic_unlisted_failure_fails {
    must_fail {logic::parse [logic_case unlisted.log]} "2 failures counted but 1 listed"
}

test logic_no_check_fails {
    must_fail {logic::parse "RESULT checks 0 failures 0\n"} "*made no check"
}

test logic_compile_error_fails {
    set folder [scratch]
    must_fail {logic::run_bench broken_tb [list [file join $::here cases logic broken.sv]] $folder} "iverilog exited with *"
}

# started where there are no sources, the script must exit non-zero
test logic_script_exits_nonzero {
    set folder [scratch]
    set start [pwd]
    cd $folder
    set status [catch {script_must_fail [list tclsh [file join $::root rtl run_logic.tcl]] \
        "run_logic.tcl: iverilog exited with *" "*checks =*"} message]
    cd $start
    if {$status} {
        error $message
    }
}

# flow figures
proc slack_table {rows} {
    set folder [scratch]
    set path [file join $folder 6_corner_slack.rpt]
    write $path "corner check slack_ns\n[join $rows \n]\n"
    return $path
}

test flow_slack_known_answer {
    set worst [flow::corner_slack [file join $::here cases flow corner_slack.rpt] {slow fast}]
    near [dict get $worst setup] 1.25 1e-9
    near [dict get $worst hold] 0.15 1e-9
}

test flow_slack_worst_corner_in_both_orders {
    set first [slack_table {{slow setup -0.2500} {slow hold 0.0300} {fast setup 0.5000} {fast hold -0.0100}}]
    set second [slack_table {{fast setup -0.2500} {fast hold 0.0300} {slow setup 0.5000} {slow hold -0.0100}}]
    foreach path [list $first $second] {
        set worst [flow::corner_slack $path {slow fast}]
        near [dict get $worst setup] -0.25 1e-9
        near [dict get $worst hold] -0.01 1e-9
    }
}

test flow_slack_garbled_fails {
    must_fail {flow::corner_slack [file join $::here cases flow garbled_slack.rpt] {slow fast}} "*unparsed line*"
}

test flow_slack_missing_corner_fails {
    set path [slack_table {{slow setup 1.2500} {slow hold 0.4000}}]
    must_fail {flow::corner_slack $path {slow fast}} "*no setup slack at fast*"
}

test flow_slack_untimed_fails {
    set path [slack_table {{slow setup 1.2500} {slow hold 0.4000} {fast setup 1000000000000000019884624838656.0000} {fast hold 0.1500}}]
    must_fail {flow::corner_slack $path {slow fast}} "*no timed path for setup at fast*"
}

test flow_slack_without_table_fails {
    set folder [scratch]
    write [file join $folder empty.rpt] ""
    must_fail {flow::corner_slack [file join $folder empty.rpt] {slow fast}} "*no slack table*"
}

test flow_slack_missing_file_fails {
    set folder [scratch]
    must_fail {flow::corner_slack [file join $folder 6_corner_slack.rpt] {slow fast}} "cannot read*"
}

test flow_route_known_answer {
    near [flow::route_violations [file join $::here cases flow route.json]] 5 0
}

test flow_route_garbled_fails {
    must_fail {flow::route_violations [file join $::here cases flow garbled_route.json]} "*not valid JSON*"
}

test flow_route_without_count_fails {
    set folder [scratch]
    write [file join $folder 5_2_route.json] "{\"detailedroute__route__wirelength\": 1450}\n"
    must_fail {flow::route_violations [file join $folder 5_2_route.json]} "*no detailedroute__route__drc_errors*"
}

test flow_route_negative_count_fails {
    set folder [scratch]
    write [file join $folder 5_2_route.json] "{\"detailedroute__route__drc_errors\": -1}\n"
    must_fail {flow::route_violations [file join $folder 5_2_route.json]} "*is \"-1\"*"
}

test flow_route_missing_file_fails {
    set folder [scratch]
    must_fail {flow::route_violations [file join $folder 5_2_route.json]} "cannot read*"
}

test nodeset_keeps_circuit_nodes {
    set folder [scratch]
    write [file join $folder op_point.txt] [join {
        "vdd = 3.3000000000e+00"
        "xrig.xchannel.vpga = 1.6500146768e+00"
        "xrig.vb_pga = 5.5572823801e-01"
        "n.xrig.xbias.xpga.xdiode.nsg13_hv_nmos#bi = 6.2262891705e-12"
        "vdd#branch = -4.2e-07"
        "xrig.xperiphery.rst_s = 3.3000000000e+00"
        "event_valid = 0.0000000000e+00"
        ""
    } "\n"]
    set voltages [nodeset::node_voltages [file join $folder op_point.txt]]
    if {[dict keys $voltages] ne {vdd xrig.xchannel.vpga xrig.vb_pga}} {
        error "kept [dict keys $voltages]"
    }
    near [dict get $voltages xrig.vb_pga] 0.5557 1e-4
}

# operating-point listing that must be refused
proc nodeset_refuses {text pattern} {
    set folder [scratch]
    write [file join $folder op_point.txt] $text
    must_fail {nodeset::node_voltages [file join $folder op_point.txt]} $pattern
}

test nodeset_nan_fails {
    nodeset_refuses "vdd = 3.3\nxrig.vb_pga = -nan\n" "*not a number*"
}

test nodeset_garbled_line_fails {
    nodeset_refuses "vdd = 3.3\nNo. of Data Rows : 1\n" "*unparsed line*"
}

test nodeset_empty_fails {
    nodeset_refuses "vdd#branch = 1e-9\n" "*no node voltage*"
}

test nodeset_missing_file_fails {
    set folder [scratch]
    must_fail {nodeset::node_voltages [file join $folder op_point.txt]} "cannot read*"
}

source [file join $here dump_fit_tests.tcl]
source [file join $here model_tests.tcl]
source [file join $here model_records_tests.tcl]

# The reset deck's own .control block on synthetic waveforms: rst_pga falls
# 76.8 us after the long reset, and vpga settles with a known time constant
namespace eval reset_deck {
    variable release 376.8e-6
    variable rst "pwl(0 3.3 5u 3.3 5.002u 0 150u 0 150.002u 3.3 300u 3.3 300.002u 0 650u 0 650.002u 3.3 650.062u 3.3 650.064u 0 750u 0 750.002u 3.3 760u 3.3 760.002u 0)"
    variable rst_pga "pwl(0 3.3 80u 3.3 80.01u 0 150u 0 150.01u 3.3 376.8u 3.3 376.81u 0 650u 0 650.01u 3.3 726.9u 3.3 726.91u 0 750u 0 750.01u 3.3 840u 3.3 840.01u 0)"
    # rst_dm falls 30 us after each rst_pga
    variable rst_dm "pwl(0 3.3 110u 3.3 110.01u 0 150u 0 150.01u 3.3 406.8u 3.3 406.81u 0 650u 0 650.01u 3.3 756.9u 3.3 756.91u 0 750u 0 750.01u 3.3 870u 3.3 870.01u 0)"
}

proc reset_deck::vpga {step tau drift extra} {
    variable release
    set after "1.65 + $step + $drift * (time - $release) - $step * exp(-(time - $release) / $tau)"
    set reset "1.65 + 0.95 * exp(-(time - 150e-6) / 5e-6)"
    set gain "(time > 490.5e-6 && time < 540.5e-6 ? -0.116 : 0) + (time > 900.5e-6 && time < 930.5e-6 ? -0.08 : 0)"
    return "time < 150e-6 ? 2.6 : (time < $release ? $reset : $after + $gain + $extra)"
}

# figures the deck prints for one synthetic vpga
proc reset_deck::run {step tau drift {extra 0} {rst_pga ""}} {
    variable rst
    variable rst_dm
    if {$rst_pga eq ""} {
        set rst_pga $reset_deck::rst_pga
    }
    set handle [open [file join $::root benches pga_reset.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {(?s)\n\.control\n(.*?)\n\.endc} $text -> control]} {
        error "no .control block in pga_reset.sp"
    }
    set folder [scratch]
    set deck [file join $folder case.sp]
    write $deck [join [list "reset deck case" "vsupply vdd 0 3.3" "vrst rst 0 $rst" \
        "vrst_pga rst_pga 0 $rst_pga" "vrst_dm rst_dm 0 $rst_dm" \
        "bvpga vpga 0 v = [vpga $step $tau $drift $extra]" "vx vx 0 1.65" \
        ".control" $control ".endc" ".end"] "\n"]
    catch {exec ngspice -b $deck 2>@1} output
    set figures {}
    foreach {- name value} [regexp -all -inline {\n(\w+) = ([-0-9.e+]+)} $output] {
        lappend figures [list $name $value]
    }
    return $figures
}

test reset_settle_fine_known_answers {
    # exponential tails take tau ln(step / 2.5 mV), either sign, with and without drift
    near [figure [reset_deck::run 20e-3 10e-6 0] settle_fine_us] [expr {10 * log(8)}] 0.3
    near [figure [reset_deck::run -20e-3 10e-6 0] settle_fine_us] [expr {10 * log(8)}] 0.3
    near [figure [reset_deck::run 40e-3 10e-6 30] settle_fine_us] [expr {10 * log(16)}] 0.3
}

test reset_settle_fine_late_excursion_in_both_orders {
    set late "(time > $reset_deck::release + 30e-6 && time < $reset_deck::release + 31e-6 ? %s : 0)"
    near [figure [reset_deck::run 20e-3 1e-6 0 [format $late 4e-3]] settle_fine_us] 31 0.25
    near [figure [reset_deck::run 5e-3 1e-6 0 [format $late 40e-3]] settle_fine_us] 31 0.25
}

test reset_modulator_release_margin {
    # rst_dm 30 us after rst_pga, against 10 ln(8) us of settling
    set figures [reset_deck::run 20e-3 10e-6 0]
    near [figure $figures dm_delay_us] 30 0.05
    near [figure $figures dm_margin] [expr {30 / (10 * log(8))}] 0.02
}

test reset_settle_fine_no_excursion_or_release_gives_no_figure {
    must_fail {figure [reset_deck::run 0 10e-6 0] settle_fine_us} "no figure*"
    set stuck "pwl(0 3.3 80u 3.3 80.01u 0 150u 0 150.01u 3.3)"
    must_fail {figure [reset_deck::run 20e-3 10e-6 0 0 $stuck] settle_fine_us} "no figure*"
}

puts "[llength $missed] known misses: [join $missed {, }]"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
