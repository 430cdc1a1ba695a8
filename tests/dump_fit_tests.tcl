# Tests of benches/dump_fit.tcl, sourced by tests/run.tcl for its helpers

source [file join $::root benches dump_fit.tcl]

namespace eval dump_case {}

# Piecewise-linear waveforms sampled every 50 ns and at every corner, so
# that interpolation between samples is exact.  Times in seconds.
proc dump_case::signal {corners} {
    return [lsort -real -index 0 $corners]
}

proc dump_case::value {corners time} {
    set last [lindex $corners 0]
    if {$time <= [lindex $last 0]} {
        return [lindex $last 1]
    }
    foreach corner [lrange $corners 1 end] {
        lassign $last time0 value0
        lassign $corner time1 value1
        if {$time <= $time1} {
            if {$time1 == $time0} {
                return $value1
            }
            return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
        }
        set last $corner
    }
    return [lindex $last 1]
}

# A run of the bench as the deck would write it.  Each dump is a dict with
# polarity, rise (phi_s starts rising), width, delta, step, offset,
# residue and release (of the comparator).  rst_dm falls at reset_release, vdm
# steps by reset_step just after it and ramps at slope plus curvature times
# the square of the time since; vg rests at vref + rest_offset.
proc dump_case::write_run {folder dumps args} {
    set options [dict merge {
        supply 3.3 vref 1.65 theta 0.326 reset_release 5e-6 reset_step 0.004
        slope 20e3 curvature 0.0 rest_offset -0.001 stop 0 windows ""
        fit "2e-6 1.2e-6 1e-6" grid 50e-9
    } $args]
    dict with options {}
    set edge 2e-9
    set jump 1e-9
    set low_cap [expr {$vref - $theta}]
    set high_cap [expr {$vref + $theta}]
    if {$stop == 0} {
        set stop [expr {[dict get [lindex $dumps end] rise] + 8e-6}]
    }

    if {$reset_release < $stop} {
        set rst [list [list 0 $supply] [list [expr {$reset_release - 0.5 * $edge}] $supply] [list [expr {$reset_release + 0.5 * $edge}] 0.0] [list $stop 0.0]]
    } else {
        set rst [list [list 0 $supply] [list $stop $supply]]
    }
    set phi_s [list {0 0.0}]
    set cmp_on [list {0 0.0}]
    set cmp_off [list {0 0.0}]
    set cap [list [list 0 $vref]]
    set vg [list [list 0 [expr {$vref + $rest_offset}]]]
    # vdm offsets from the smooth trajectory, as {time offset}
    set shift [list {0 0.0} [list [expr {$reset_release + 0.5 * $edge}] 0.0] [list [expr {$reset_release + 0.5 * $edge + $jump}] $reset_step]]
    set total $reset_step
    set times {}
    foreach dump $dumps {
        dict with dump {}
        set fall [expr {$rise + $width}]
        set sign [expr {$polarity eq "on" ? -1.0 : 1.0}]
        set plate [expr {$polarity eq "on" ? $high_cap : $low_cap}]
        set rest [expr {$vref + $rest_offset}]
        lappend phi_s [list $rise 0.0] [list [expr {$rise + $edge}] $supply] [list $fall $supply] [list [expr {$fall + $edge}] 0.0]
        set tripped [list [list [expr {$rise - 0.8e-6}] 0.0] [list [expr {$rise - 0.8e-6 + $edge}] $supply] [list [expr {$rise + $release}] $supply] [list [expr {$rise + $release + $edge}] 0.0]]
        if {$polarity eq "on"} {
            set cmp_on [concat $cmp_on $tripped]
        } else {
            set cmp_off [concat $cmp_off $tripped]
        }
        lappend cap [list [expr {$rise - 0.5e-6}] $plate] [list [expr {$rise + $edge}] $plate] [list [expr {$rise + $edge + $jump}] [expr {$rest + $residue * ($plate - $rest)}]] [list [expr {$fall + $edge}] [expr {$rest + $residue * ($plate - $rest)}]] [list [expr {$fall + 2 * $edge}] $rest]
        lappend vg [list [expr {$rise + $edge}] $rest] [list [expr {$rise + $edge + $jump}] [expr {$vref + $offset}]] [list [expr {$fall + $edge}] [expr {$vref + $offset}]] [list [expr {$fall + 2 * $edge}] $rest]
        # the dump moves vdm by delta less the step to come, and the opening by the step
        lappend shift [list [expr {$rise + $edge}] $total]
        set total [expr {$total + $sign * $delta - $step}]
        lappend shift [list [expr {$rise + $edge + $jump}] $total] [list [expr {$fall + $edge}] $total]
        set total [expr {$total + $step}]
        lappend shift [list [expr {$fall + $edge + $jump}] $total]
        lappend cap [list [expr {$fall + 3 * $edge}] $rest]
    }
    lappend shift [list $stop $total]
    foreach name {rst phi_s cmp_on cmp_off cap vg shift} {
        set $name [signal [set $name]]
        foreach corner [set $name] {
            lappend times [lindex $corner 0]
        }
    }
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $grid}]} {
        lappend times $time
    }
    set rows {}
    foreach time [lsort -real -unique $times] {
        set elapsed [expr {max(0.0, $time - $reset_release)}]
        set vdm [expr {$vref + $slope * $elapsed + $curvature * $elapsed * $elapsed + [value $shift $time]}]
        set values [list $vdm [value $vg $time] $vref [value $phi_s $time] [value $cap $time] [value $cmp_on $time] [value $cmp_off $time] [value $rst $time]]
        set row {}
        foreach value $values {
            lappend row [format %.12e $time] [format %.12e $value]
        }
        lappend rows [join $row " "]
    }
    write [file join $folder dump.dat] "[join $rows \n]\n"
    if {$windows eq ""} {
        set windows [list [list on 0 $stop] [list off 0 $stop]]
    }
    set recipe "supply $supply\nfit $fit\n"
    foreach window $windows {
        append recipe "window $window\n"
    }
    write [file join $folder dump.txt] $recipe
}

proc dump_case::dump {polarity rise args} {
    return [dict merge [dict create polarity $polarity rise $rise width 1.2e-6 delta 0.326 step 0.0 offset 0.0 residue 0.0 release 0.3e-6] $args]
}

proc dump_case::figures {folder} {
    set figures [dict create]
    foreach pair [dump_fit::run $folder] {
        dict set figures {*}$pair
    }
    return $figures
}

# three ON dumps then three OFF dumps, 10 us apart, each with its own values
proc dump_case::mixed {} {
    return [list \
        [dump on 20e-6 delta 0.310 step 0.003 offset -0.002 residue 0.004 release 0.25e-6] \
        [dump on 30e-6 delta 0.320 step -0.004 offset 0.001 residue 0.002 release 0.31e-6] \
        [dump on 40e-6 delta 0.336 step 0.002 offset -0.0015 residue 0.001 release 0.27e-6] \
        [dump off 50e-6 delta 0.300 step 0.001 offset 0.0025 residue 0.003 release 0.22e-6] \
        [dump off 60e-6 delta 0.306 step 0.002 offset -0.001 residue 0.006 release 0.29e-6] \
        [dump off 70e-6 delta 0.312 step -0.001 offset 0.0005 residue 0.002 release 0.26e-6]]
}

test dump_fit_known_answer {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    set figures [dump_case::figures $folder]
    near [dict get $figures delta_on_mv] 322.0 1e-3
    near [dict get $figures delta_off_mv] 306.0 1e-3
    near [dict get $figures dump_step_mv] -4.0 1e-3
    near [dict get $figures dump_step_on_mv] [expr {1.0 / 3.0}] 1e-3
    near [dict get $figures dump_step_off_mv] [expr {2.0 / 3.0}] 1e-3
    near [dict get $figures dump_offset_mv] 2.5 1e-3
    near [dict get $figures crst_residue_pct] 0.6 1e-3
    near [dict get $figures cmp_release_us] 0.31 1e-4
    near [dict get $figures reset_step_mv] 4.0 0.05
    near [dict get $figures dumps_on] 3 0
    near [dict get $figures dumps_off] 3 0
}

# the same dumps in the opposite order pick the same worst values
test dump_fit_worst_in_both_orders {
    set folder [scratch]
    set dumps [dump_case::mixed]
    set rises [lmap dump $dumps {dict get $dump rise}]
    set reversed {}
    foreach dump [lreverse $dumps] rise $rises {
        lappend reversed [dict replace $dump rise $rise]
    }
    dump_case::write_run $folder $reversed slope -20e3
    set figures [dump_case::figures $folder]
    near [dict get $figures dump_step_mv] -4.0 1e-3
    near [dict get $figures dump_offset_mv] 2.5 1e-3
    near [dict get $figures crst_residue_pct] 0.6 1e-3
    near [dict get $figures cmp_release_us] 0.31 1e-4
    near [dict get $figures delta_on_mv] 322.0 1e-3
    near [dict get $figures delta_off_mv] 306.0 1e-3
}

# a positive step and a negative offset as the largest, in both orders
test dump_fit_largest_keeps_its_sign {
    foreach order {{0 1 2} {2 1 0}} {
        set values {{0.005 -0.0035} {-0.002 0.001} {0.001 -0.002}}
        set dumps {}
        set rise 20e-6
        foreach index $order {
            lassign [lindex $values $index] step offset
            lappend dumps [dump_case::dump on $rise step $step offset $offset]
            set rise [expr {$rise + 10e-6}]
        }
        foreach index $order {
            lappend dumps [dump_case::dump off $rise]
            set rise [expr {$rise + 10e-6}]
        }
        set folder [scratch]
        dump_case::write_run $folder $dumps
        set figures [dump_case::figures $folder]
        near [dict get $figures dump_step_mv] 5.0 1e-3
        near [dict get $figures dump_offset_mv] -3.5 1e-3
    }
}

# The CC-PGA's lag bends vdm; both lines are read where the bend errs
# equally in each, so the delta stays exact.
test dump_fit_curvature_leaves_delta {
    set folder [scratch]
    set dumps [list [dump_case::dump on 20e-6] [dump_case::dump on 30e-6] [dump_case::dump on 40e-6] \
        [dump_case::dump off 50e-6] [dump_case::dump off 60e-6] [dump_case::dump off 70e-6]]
    dump_case::write_run $folder $dumps curvature -4e8
    set figures [dump_case::figures $folder]
    near [dict get $figures delta_on_mv] 326.0 0.02
    near [dict get $figures delta_off_mv] 326.0 0.02
}

# only the dumps of each window's polarity count
test dump_fit_windows_pick_polarity {
    set folder [scratch]
    set dumps [dump_case::mixed]
    lappend dumps [dump_case::dump on 80e-6 delta 0.9]
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    set figures [dump_case::figures $folder]
    near [dict get $figures delta_on_mv] 322.0 1e-3
    near [dict get $figures dumps_on] 3 0
    near [dict get $figures dumps_off] 3 0
}

# more recipe lines after those write_run gives
proc dump_case::add_recipe {folder lines} {
    set handle [open [file join $folder dump.txt] a]
    puts -nonewline $handle $lines
    close $handle
}

# a fresh run of the mixed dumps whose recipe gains lines, which must fail
proc dump_case::recipe_fails {folder lines pattern} {
    dump_case::write_run $folder [dump_case::mixed]
    dump_case::add_recipe $folder $lines
    must_fail {dump_fit::run $folder} $pattern
}

# dumps of one polarity where only the other belongs, in both directions

test dump_fit_wrong_dumps_known_answer {
    set wrong_lines "wrong off 0 45e-6\nwrong on 55e-6 90e-6\n"
    # an ON dump while OFF belongs
    set folder [scratch]
    set dumps [dump_case::mixed]
    lappend dumps [dump_case::dump on 80e-6]
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    dump_case::add_recipe $folder $wrong_lines
    set figures [dump_case::figures $folder]
    near [dict get $figures wrong_dumps] 1 0
    near [dict get $figures dumps_on] 3 0
    # an OFF dump while ON belongs, and then both
    set folder [scratch]
    set dumps [linsert [dump_case::mixed] 0 [dump_case::dump off 10e-6]]
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    dump_case::add_recipe $folder $wrong_lines
    near [dict get [dump_case::figures $folder] wrong_dumps] 1 0
    lappend dumps [dump_case::dump on 80e-6]
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    dump_case::add_recipe $folder $wrong_lines
    near [dict get [dump_case::figures $folder] wrong_dumps] 2 0
    # the ON dump inside the lag guard after the turn is not counted
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    dump_case::add_recipe $folder "wrong off 0 45e-6\nwrong on 85e-6 90e-6\n"
    near [dict get [dump_case::figures $folder] wrong_dumps] 1 0
    # a deck that asks for no wrong windows gets no figure, not a zero
    dump_case::write_run $folder $dumps windows {{on 0 45e-6} {off 45e-6 90e-6}}
    if {[dict exists [dump_case::figures $folder] wrong_dumps]} {
        error "wrong_dumps printed without wrong windows"
    }
}

test dump_fit_garbled_wrong_window_fails {
    set folder [scratch]
    dump_case::recipe_fails $folder "wrong up 0 1\n" "*polarity must be on or off, not 'up'"
    dump_case::recipe_fails $folder "wrong on 1e-5 0\n" "*wrong ends before it starts"
    dump_case::recipe_fails $folder "wrong on 0\n" "*wrong takes on|off T0 T1"
}

# both requests low together, from events.dat beside dump.dat, only inside
# the requests window and only when the deck asks
test dump_fit_overlaps_known_answer {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    waveform $folder {{20e-6 21e-6} {60e-6 61e-6}} {{20.5e-6 22e-6} {50e-6 51e-6} {60.5e-6 62e-6}} 1e-4 1e-7
    if {[dict exists [dump_case::figures $folder] overlaps]} {
        error "overlaps printed without a requests line"
    }
    dump_case::add_recipe $folder "requests 0 1e-4\n"
    near [dict get [dump_case::figures $folder] overlaps] 2 0
    dump_case::write_run $folder [dump_case::mixed]
    dump_case::add_recipe $folder "requests 40e-6 1e-4\n"
    near [dict get [dump_case::figures $folder] overlaps] 1 0
}

test dump_fit_bad_requests_fail {
    set folder [scratch]
    dump_case::recipe_fails $folder "requests 0 1e-4\n" "cannot read*events.dat"
    waveform $folder {} {} 1e-4 1e-7
    dump_case::recipe_fails $folder "requests 0\n" "*requests takes T0 T1"
    dump_case::recipe_fails $folder "requests 1e-4 0\n" "*requests ends before it starts"
    dump_case::recipe_fails $folder "requests 0 1e-4\nrequests 0 1e-4\n" "*a second requests line"
}

test dump_fit_too_few_dumps_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed] windows {{on 0 35e-6} {off 45e-6 90e-6}}
    must_fail {dump_fit::run $folder} "found 2 ON dumps*"
}

test dump_fit_both_comparators_high_fails {
    set folder [scratch]
    set dumps [dump_case::mixed]
    lset dumps 3 [dict replace [lindex $dumps 3] rise 40.5e-6]
    dump_case::write_run $folder $dumps
    must_fail {dump_fit::run $folder} "*both comparators are high"
}

test dump_fit_no_room_for_fit_fails {
    set folder [scratch]
    set dumps [dump_case::mixed]
    lset dumps 1 [dict replace [lindex $dumps 1] rise 23e-6]
    dump_case::write_run $folder $dumps
    must_fail {dump_fit::run $folder} "*no room for a line fit*"
}

test dump_fit_sparse_samples_fail {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed] grid 1e-6
    must_fail {dump_fit::run $folder} "a line fit from * has * samples"
}

test dump_fit_no_reset_release_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed] reset_release 200e-6
    must_fail {dump_fit::run $folder} "rst_dm never falls"
}

test dump_fit_missing_waveform_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    file delete [file join $folder dump.dat]
    must_fail {dump_fit::run $folder} "cannot read*"
}

test dump_fit_missing_recipe_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    file delete [file join $folder dump.txt]
    must_fail {dump_fit::run $folder} "cannot read*"
}

test dump_fit_garbled_waveform_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    set path [file join $folder dump.dat]
    set lines [split [string trimright [files::read_text $path] \n] \n]
    lset lines 10 [string map {e- x-} [lindex $lines 10]]
    write $path "[join $lines \n]\n"
    must_fail {dump_fit::run $folder} "*not a number*"
}

test dump_fit_infinite_value_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    set path [file join $folder dump.dat]
    set lines [split [string trimright [files::read_text $path] \n] \n]
    lset lines 10 [lreplace [lindex $lines 10] 3 3 -inf]
    write $path "[join $lines \n]\n"
    must_fail {dump_fit::run $folder} "*line 11: not a number: -inf"
}

test dump_fit_short_row_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    set path [file join $folder dump.dat]
    set lines [split [string trimright [files::read_text $path] \n] \n]
    lset lines 10 [lrange [lindex $lines 10] 0 13]
    write $path "[join $lines \n]\n"
    must_fail {dump_fit::run $folder} "*expected 16 columns, got 14"
}

test dump_fit_garbled_recipe_fails {
    set folder [scratch]
    dump_case::write_run $folder [dump_case::mixed]
    write [file join $folder dump.txt] "supply 3.3\nfit 2e-6 1.2e-6\nwindow on 0 1\nwindow off 0 1\n"
    must_fail {dump_fit::run $folder} "*fit takes LENGTH SETTLE GUARD"
    write [file join $folder dump.txt] "supply 3.3\nfit 2e-6 1.2e-6 1e-6\nwindow on 0 1\nwindow off 0 1\nwindows 0 1\n"
    must_fail {dump_fit::run $folder} "*unknown line 'windows'"
    write [file join $folder dump.txt] "fit 2e-6 1.2e-6 1e-6\nwindow on 0 1\nwindow off 0 1\n"
    must_fail {dump_fit::run $folder} "*gives no supply"
    write [file join $folder dump.txt] "supply 3.3\nfit 2e-6 1.2e-6 1e-6\nwindow on 0 1\n"
    must_fail {dump_fit::run $folder} "*gives no off window"
    write [file join $folder dump.txt] "supply 3.3V\nfit 2e-6 1.2e-6 1e-6\nwindow on 0 1\nwindow off 0 1\n"
    must_fail {dump_fit::run $folder} "*not a number: 3.3V"
}

# run as signoff runs it, where nothing was written, it must exit non-zero
test dump_fit_script_exits_nonzero {
    set folder [scratch]
    script_must_fail [list tclsh [file join $::root benches dump_fit.tcl] $folder] \
        "dump_fit.tcl: cannot read*" "* = *"
}
