# Channel model parameters at the corner, from block simulations and a run
# of the loop, and the runs of the model and transistor decks.

set model_fit_folder [file dirname [file normalize [info script]]]
source [file join $model_fit_folder read_text.tcl]
source [file join $model_fit_folder dump_fit.tcl]
source [file join $model_fit_folder events.tcl]

namespace eval model {
    variable project [file dirname [file dirname [file normalize [info script]]]]
    variable block_decks {model_front model_pga model_modulator}
    # transistor theta deck and the ramp include that holds its control block
    variable theta_deck benches/theta_high.sp
    variable theta_include benches/parts/theta.inc
    # lines of an ngspice log that void a run
    variable fatal {(?i)^\s*(error|fatal)(:| on line)|timestep too small|simulation\(s\) aborted|transient op|no such vector|undefined parameter|unable to open}
}

# Columns of a wrdata file: the scale and then each vector, as lists, from
# at least three rows
proc model::read_columns {path vectors} {
    return [files::read_wrdata $path $vectors 3]
}

# Numeric .param values of a deck or include file, as a dict; an expression
# in braces is left out
proc model::deck_params {path} {
    set params [dict create]
    set text [string map {"\n+" " "} [files::read_text $path]]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*([^\s{}]+)(?=\s|$)} $rest] {
            dict set params [string tolower $name] [spice_number $value "$path: $name"]
        }
    }
    return $params
}

# a SPICE number with its scale suffix
proc model::spice_number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "$what is not a SPICE number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

proc model::need {params name where} {
    if {![dict exists $params $name]} {
        error "$where sets no $name"
    }
    return [dict get $params $name]
}

# least-squares slope of y against x
proc model::slope {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "a slope needs at least 3 pairs, got $count x and [llength $ys] y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set spread 0.0
    set product 0.0
    foreach x $xs y $ys {
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$spread == 0} {
        error "a slope over a single x"
    }
    return [expr {$product / $spread}]
}

# volts per e-fold of photocurrent
proc model::log_slope {currents volts} {
    set logs {}
    foreach current $currents {
        if {$current <= 0} {
            error "photocurrent $current is not positive"
        }
        lappend logs [expr {log($current)}]
    }
    return [slope $logs $volts]
}

# Signed mid-band gain and first-order corners of a response given as
# frequency, real and imaginary lists. The gain is the largest magnitude,
# with the sign of its real part. Each corner comes from the first point
# past -3 dB on its side of the peak; a high-pass that stays within 3 dB
# is read at the lowest frequency, and 0 means none at all.
proc model::response {frequencies reals imaginaries} {
    set magnitudes [lmap real $reals imaginary $imaginaries {expr {hypot($real, $imaginary)}}]
    set peak 0
    foreach magnitude $magnitudes index [lsearch -all $magnitudes *] {
        if {$magnitude > [lindex $magnitudes $peak]} {
            set peak $index
        }
    }
    set gain [lindex $magnitudes $peak]
    if {$gain == 0} {
        error "the response is zero"
    }
    set sign [expr {[lindex $reals $peak] < 0 ? -1 : 1}]
    if {abs([lindex $imaginaries $peak]) > abs([lindex $reals $peak])} {
        error "the peak at [lindex $frequencies $peak] Hz is more than 45 degrees from either sign"
    }

    set high_pass 0.0
    set found ""
    for {set index [expr {$peak - 1}]} {$index >= 0} {incr index -1} {
        set found $index
        if {[lindex $magnitudes $index] < $gain / sqrt(2)} {
            break
        }
    }
    if {$found ne ""} {
        set ratio [expr {$gain / [lindex $magnitudes $found]}]
        if {$ratio > 1} {
            set high_pass [expr {[lindex $frequencies $found] * sqrt($ratio ** 2 - 1)}]
        }
    }

    set low_pass ""
    for {set index [expr {$peak + 1}]} {$index < [llength $magnitudes]} {incr index} {
        set magnitude [lindex $magnitudes $index]
        if {$magnitude < $gain / sqrt(2)} {
            set low_pass [expr {[lindex $frequencies $index] / sqrt(($gain / $magnitude) ** 2 - 1)}]
            break
        }
    }
    if {$low_pass eq ""} {
        error "the response stays within 3 dB up to [lindex $frequencies end] Hz"
    }
    return [dict create gain [expr {$sign * $gain}] high_pass $high_pass low_pass $low_pass]
}

# the one input at which a swept output crosses level in the given direction
proc model::trip_point {inputs outputs level direction} {
    set points [dump_fit::crossings $inputs $outputs $level $direction]
    if {[llength $points] != 1} {
        error "the output crosses [format %.4g $level] V ${direction}ing [llength $points] times, not once"
    }
    return [lindex $points 0]
}

# Trip point where the output rises on a sweep toward it, and the
# hysteresis, from the point where it falls on the sweep back. A release
# up to 1 mV beyond the trip point is interpolation and reads as none.
proc model::comparator {toward back level} {
    lassign $toward inputs outputs
    set trip [trip_point $inputs $outputs $level rise]
    set direction [expr {[lindex $inputs end] > [lindex $inputs 0] ? 1 : -1}]
    lassign $back inputs outputs
    set release [trip_point $inputs $outputs $level fall]
    set hysteresis [expr {$direction * ($trip - $release)}]
    if {$hysteresis < -1e-3} {
        error "the release lies [format %.3g [expr {-1e3 * $hysteresis}]] mV past the trip point"
    }
    return [list $trip [expr {max($hysteresis, 0.0)}]]
}

# Handshake timing from timing.dat (cmp_on cmp_off phi_h phi_l phi_s
# ack_n rst rst_pga rst_dm req_on_n req_off_n): Delay1 from a comparator's
# rise to its phase's rise, Delay2 from the acknowledge's release to phi_s
# falling, phi_s's width, and the reset stretches, each a mean
proc model::handshake {columns supply} {
    lassign $columns times cmp_on cmp_off phi_h phi_l phi_s ack_n rst rst_pga rst_dm
    set half [expr {$supply / 2.0}]
    set edges [dict create]
    foreach name {cmp_on cmp_off phi_h phi_l phi_s ack_n rst rst_pga rst_dm} {
        foreach direction {rise fall} {
            dict set edges $name $direction [dump_fit::crossings $times [set $name] $half $direction]
        }
    }
    set first_fall [lindex [dict get $edges rst fall] 0]
    if {$first_fall eq ""} {
        error "rst never falls"
    }
    set stretch {}
    foreach name {rst_pga rst_dm} {
        set release [dump_fit::first_after [dict get $edges $name fall] $first_fall]
        if {$release eq ""} {
            error "$name never falls after rst"
        }
        lappend stretch [expr {$release - $first_fall}]
    }

    set delay1 {}
    foreach {phase comparator} {phi_h cmp_on phi_l cmp_off} {
        foreach rise [dict get $edges $phase rise] {
            lappend delay1 [expr {$rise - [dump_fit::last_before [dict get $edges $comparator rise] $rise "$comparator rise"]}]
        }
    }
    set delay2 {}
    set widths {}
    foreach fall [dict get $edges phi_s fall] {
        lappend delay2 [expr {$fall - [dump_fit::last_before [dict get $edges ack_n rise] $fall "ack_n release"]}]
        lappend widths [expr {$fall - [dump_fit::last_before [dict get $edges phi_s rise] $fall "phi_s rise"]}]
    }
    foreach {name values} [list Delay1 $delay1 Delay2 $delay2] {
        if {[llength $values] < 2} {
            error "[llength $values] events give $name, need 2"
        }
    }
    return [dict create delay1 [dump_fit::mean $delay1] delay2 [dump_fit::mean $delay2] \
        phi_s_width [dump_fit::mean $widths] \
        stretch_pga [lindex $stretch 0] stretch_dm [lindex $stretch 1]]
}

# time from the overdrive crossing zero upward to the output's rise
proc model::comparator_delay {columns supply} {
    lassign $columns times overdrive output
    set start [lindex [dump_fit::crossings $times $overdrive 0 rise] 0]
    if {$start eq ""} {
        error "the delay step never crosses its reference"
    }
    set rise [dump_fit::first_after [dump_fit::crossings $times $output [expr {$supply / 2.0}] rise] $start]
    if {$rise eq ""} {
        error "the comparator never trips on its delay step"
    }
    return [expr {$rise - $start}]
}

# Supply and comparator delay from delay.dat (overdrive, output, vdd)
proc model::delay_run {path} {
    set columns [read_columns $path 3]
    set supply [lindex $columns 3 end]
    if {$supply < 1.0} {
        error "$path ends at a supply of [format %.4g $supply] V"
    }
    return [list $supply [comparator_delay [lrange $columns 0 2] $supply]]
}

# Run a deck from the project through the corner's header and netlist in
# folder, and fail on any sign that the run went wrong
proc model::simulate {deck folder} {
    variable project
    set lines [split [files::read_text [file join $project $deck]] "\n"]
    return [run_lines $lines [file rootname [file tail $deck]] $deck $folder]
}

# Run a deck given as lines, written to name.run.sp in folder
proc model::run_lines {lines name deck folder} {
    variable project
    global env
    foreach setting {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($setting)]} {
            error "$setting is not set: run this through signoff"
        }
    }
    set run [file join $folder $name.run.sp]
    set handle [open $run w]
    puts $handle [lindex $lines 0]
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    puts $handle [join [lrange $lines 1 end] "\n"]
    close $handle

    set log [file join $folder $name.log]
    set env(ROOT) $project
    set start [pwd]
    cd $folder
    set status [catch {exec ngspice -b $run > $log 2>@1} message]
    cd $start
    set bad {}
    foreach line [split [files::read_text $log] "\n"] {
        if {[regexp $model::fatal $line]} {
            lappend bad [string trim $line]
        }
    }
    if {$status != 0 || [llength $bad] > 0} {
        if {[llength $bad] == 0} {
            set bad [list $message]
        }
        error "$deck failed: [join [lrange $bad 0 2] { / }] (log $log)"
    }
    return $log
}

# model parameters from the block decks' files in folder
proc model::block_parameters {folder} {
    set path [file join $folder front_dc.dat]
    lassign [read_columns $path 3] - currents vpr vsf
    set a_pr [log_slope $currents $vpr]
    set a_sf [slope $vpr $vsf]
    lassign [read_columns [file join $folder front_ac.dat] 4] frequencies real imaginary
    set photoreceptor [response $frequencies $real $imaginary]

    lassign [read_columns [file join $folder pga_high.dat] 2] frequencies real imaginary
    set high [response $frequencies $real $imaginary]
    lassign [read_columns [file join $folder pga_wide.dat] 2] frequencies real imaginary
    set wide [response $frequencies $real $imaginary]
    lassign [read_columns [file join $folder modulator.dat] 2] frequencies real imaginary
    set modulator [response $frequencies $real $imaginary]

    lassign [delay_run [file join $folder delay.dat]] supply delay
    set half [expr {$supply / 2.0}]
    set sweeps [dict create]
    foreach name {trip_on_up trip_on_down trip_off_down trip_off_up} {
        lassign [read_columns [file join $folder $name.dat] 2] - input output
        dict set sweeps $name [list $input $output]
    }
    lassign [comparator [dict get $sweeps trip_on_up] [dict get $sweeps trip_on_down] $half] trip_on hyst_on
    lassign [comparator [dict get $sweeps trip_off_down] [dict get $sweeps trip_off_up] $half] trip_off hyst_off

    return [dict create \
        a_pr $a_pr \
        tau_pr [expr {1.0 / (2 * acos(-1) * [dict get $photoreceptor low_pass])}] \
        a_sf $a_sf \
        a_pga_high [dict get $high gain] \
        a_pga_wide [dict get $wide gain] \
        f_hp_pga [dict get $high high_pass] \
        f_lp_pga [dict get $high low_pass] \
        a_dm [dict get $modulator gain] \
        f_hp_dm [dict get $modulator high_pass] \
        trip_on $trip_on \
        trip_off $trip_off \
        hyst_on $hyst_on \
        hyst_off $hyst_off \
        cmp_delay $delay]
}

# Dump and handshake parameters from a run of the loop in folder: dump.txt,
# dump.dat (see dump_fit.tcl) and timing.dat (see handshake)
proc model::loop_parameters {folder} {
    set supply [dict get [dump_fit::read_recipe [file join $folder dump.txt]] supply]
    set dumps [dict create]
    foreach pair [dump_fit::run $folder] {
        dict set dumps {*}$pair
    }
    # a loop run with a dump of the wrong polarity or both requests at once
    # is no loop to fit; the decks ask for both counts, and both are printed
    foreach {name what} {wrong_dumps "dumps of the wrong polarity" overlaps "times both requests were low"} {
        if {![dict exists $dumps $name]} {
            error "[file join $folder dump.txt] asks for no $name"
        }
        if {[dict get $dumps $name] != 0} {
            error "[file join $folder dump.dat]: [dict get $dumps $name] $what"
        }
    }
    set timing [handshake [read_columns [file join $folder timing.dat] 11] $supply]
    # dump_fit prints the residue to 6 digits, so a floor keeps the log finite
    set residue [expr {max([dict get $dumps crst_residue_pct], 1e-3)}]
    return [dict create \
        delta_on [expr {1e-3 * [dict get $dumps delta_on_mv]}] \
        delta_off [expr {1e-3 * [dict get $dumps delta_off_mv]}] \
        tau_dump [expr {[dict get $timing phi_s_width] / log(100.0 / $residue)}] \
        cmp_release [expr {1e-6 * [dict get $dumps cmp_release_us]}] \
        delay1 [dict get $timing delay1] \
        delay2 [dict get $timing delay2] \
        stretch_pga_time [dict get $timing stretch_pga] \
        stretch_dm_time [dict get $timing stretch_dm] \
        dumps_on [dict get $dumps dumps_on] \
        dumps_off [dict get $dumps dumps_off] \
        loop_wrong_dumps [dict get $dumps wrong_dumps] \
        loop_overlaps [dict get $dumps overlaps]]
}

# the model card's parameters: blocks from block_folder, dumps and handshake
# from loop_folder
proc model::parameters {block_folder loop_folder} {
    set loop [loop_parameters $loop_folder]
    set counts {dumps_on dumps_off loop_wrong_dumps loop_overlaps}
    set parameters [dict merge [block_parameters $block_folder] [dict remove $loop {*}$counts]]
    check_signs $parameters
    return [list $parameters [dict filter $loop script {name value} {expr {$name in $counts}}]]
}

# the chain's gains must make a rising photocurrent an ON event
proc model::check_signs {parameters} {
    set product 1.0
    foreach name {a_pr a_sf a_pga_high a_dm} {
        set product [expr {$product * [dict get $parameters $name]}]
    }
    if {$product <= 0} {
        error "the chain's gains multiply to [format %.4g $product]: a rising photocurrent would not raise vdm"
    }
}

# the model card and the stimulus for the model decks
proc model::write_params {path parameters stimulus} {
    set handle [open $path w]
    puts $handle ".model kasdel_model kasdel_channel_model i_fit = [dict get $stimulus i_center] vtheta = {vtheta}"
    dict for {name value} $parameters {
        puts $handle [format "+ %s = %.8g" $name $value]
    }
    puts -nonewline $handle ".param"
    dict for {name value} $stimulus {
        puts -nonewline $handle [format " %s = %.8g" $name $value]
    }
    puts $handle ""
    close $handle
}

# The ramp of the transistor theta deck as it stands: its span and length,
# and the centre current and start of the include that it uses
proc model::theta_ramp {} {
    variable project
    variable theta_deck
    variable theta_include
    set deck [deck_params [file join $project $theta_deck]]
    set include [deck_params [file join $project $theta_include]]
    return [dict create \
        i_center [need $include i_center theta.inc] \
        t_start [need $include t_start theta.inc] \
        span [need $deck span theta_high.sp] \
        t_ramp [need $deck t_ramp theta_high.sp]]
}

# Run the block decks in folder and fit the model: returns the parameters
# and the count of dumps behind the deltas
proc model::fit {folder decks loop_folder} {
    foreach deck $decks {
        simulate benches/$deck.sp $folder
    }
    return [parameters $folder $loop_folder]
}

# Lines that make the transistor theta deck write what loop_parameters
# reads: its own lines, with the ramp include written out and one more save
# before its tran line and the waveforms after it. Circuit, options, tran
# line and stop time stay exactly those of the deck, so the step sequence
# (and the theta it gives) does too. OFF dumps in the last 10 us are not
# judged, because the run ends before the line after them.
proc model::transistor_deck {deck include} {
    set include_lines [split [string trimright [files::read_text $include] "\n"] "\n"]
    set trans [lsearch -all -regexp $include_lines {^\s*tran\s}]
    if {[llength $trans] != 1} {
        error "$include holds [llength $trans] tran lines, not 1"
    }
    set tran [lindex $trans 0]
    set added_before {
        "save v(xrig.xchannel.vg) v(xrig.xchannel.phi_s) v(xrig.xchannel.xmodulator.reset_cap)"
        "+ v(xrig.xchannel.cmp_on) v(xrig.xchannel.cmp_off) v(xrig.xchannel.phi_h) v(xrig.xchannel.phi_l)"
        "+ v(rst) v(xrig.xchannel.rst_pga)"
    }
    set added_after {
        "wrdata dump.dat v(xrig.xchannel.vdm) v(xrig.xchannel.vg) v(xrig.vref) v(xrig.xchannel.phi_s)"
        "+ v(xrig.xchannel.xmodulator.reset_cap) v(xrig.xchannel.cmp_on) v(xrig.xchannel.cmp_off)"
        "+ v(xrig.xchannel.rst_dm)"
        "wrdata timing.dat v(xrig.xchannel.cmp_on) v(xrig.xchannel.cmp_off) v(xrig.xchannel.phi_h)"
        "+ v(xrig.xchannel.phi_l) v(xrig.xchannel.phi_s) v(ack_n) v(rst) v(xrig.xchannel.rst_pga)"
        "+ v(xrig.xchannel.rst_dm) v(req_on_n) v(req_off_n)"
        "let supply_level = 2 * $&threshold"
        "echo \"supply $&supply_level\" > dump.txt"
        "echo \"fit 2e-6 1.2e-6 1e-6\" >> dump.txt"
        "echo \"window on $&t_start $&t_peak\" >> dump.txt"
        "let t_judged = t_stop - 10e-6"
        "echo \"window off $&t_peak $&t_judged\" >> dump.txt"
        "echo \"wrong off $&t_settle_up $&t_peak\" >> dump.txt"
        "echo \"wrong on $&t_settle_down $&t_stop\" >> dump.txt"
        "echo \"requests 0 $&t_stop\" >> dump.txt"
    }
    set include_lines [concat [lrange $include_lines 0 [expr {$tran - 1}]] $added_before \
        [list [lindex $include_lines $tran]] $added_after [lrange $include_lines [expr {$tran + 1}] end]]

    set lines [split [string trimright [files::read_text $deck] "\n"] "\n"]
    set places [lsearch -all -regexp $lines "^\\s*\\.include\\s+(\\S*/)?[file tail $include]\\s*\$"]
    if {[llength $places] != 1} {
        error "$deck includes [file tail $include] [llength $places] times, not once"
    }
    set place [lindex $places 0]
    return [concat [lrange $lines 0 [expr {$place - 1}]] $include_lines [lrange $lines [expr {$place + 1}] end]]
}

# Time of the last row of a wrdata file, which must reach stop: a run that
# ngspice gave up on still writes what it had
proc model::check_reached {path stop} {
    set last ""
    foreach line [split [files::read_text $path] "\n"] {
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set time [lindex $last 0]
    if {![string is double -strict $time]} {
        error "$path ends in no time: '$last'"
    }
    if {$time < $stop * (1 - 1e-6)} {
        error "$path stops at [format %.6g $time] s, short of [format %.6g $stop] s"
    }
    return $time
}

# theta figures of events.tcl from a finished run in folder
proc model::theta {folder} {
    set figures [dict create]
    foreach pair [events::run $folder] {
        dict set figures {*}$pair
    }
    return $figures
}

proc model::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "[file tail $script]: $message"
        exit 1
    }
}
