#!/usr/bin/env tclsh
# Modulator dump figures from line fits of vdm around each dump.
#
# The deck writes dump.dat (wrdata of vdm, vg, vref, phi_s, the Crst plate,
# cmp_on, cmp_off and rst_dm, so a time and a value for each) and dump.txt:
#   supply VOLTS
#   fit LENGTH SETTLE GUARD  seconds of each line fit, the wait after a switch
#                            opens, and the gap left before a dump starts
#   window on|off T0 T1      dumps of that polarity starting between T0 and T1
#   wrong on|off T0 T1       optional: dumps of that polarity starting between
#                            T0 and T1 are counted as wrong (wrong_dumps)
#   requests T0 T1           optional: times both request lines are low
#                            together between T0 and T1 (overlaps), from
#                            events.dat in the same folder (see events.tcl)
# A dump is a phi_s pulse, and its polarity is the comparator that is high
# when phi_s rises.  Figures are printed as "NAME = value".

source [file join [file dirname [file normalize [info script]]] read_text.tcl]
source [file join [file dirname [file normalize [info script]]] events.tcl]

namespace eval dump_fit {
    variable signals {vdm vg vref phi_s reset_cap cmp_on cmp_off rst_dm}
    variable least_dumps 3
}

proc dump_fit::number {value what} {
    if {![string is double -strict $value]} {
        error "$what is not a number: $value"
    }
    return $value
}

proc dump_fit::read_waveforms {path} {
    variable signals
    set read [files::read_wrdata $path [llength $signals]]
    set columns [dict create]
    foreach name $signals values [lrange $read 1 end] {
        dict set columns $name $values
    }
    return [list [lindex $read 0] $columns]
}

proc dump_fit::read_recipe {path} {
    set recipe [dict create windows {} wrong {}]
    set row 0
    foreach line [split [files::read_text $path] "\n"] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set where "$path line $row"
        set rest [lrange $fields 1 end]
        switch -- [lindex $fields 0] {
            supply {
                if {[llength $rest] != 1} {
                    error "$where: supply takes VOLTS"
                }
                dict set recipe supply [number [lindex $rest 0] $where]
            }
            fit {
                if {[llength $rest] != 3} {
                    error "$where: fit takes LENGTH SETTLE GUARD"
                }
                lassign $rest length settle guard
                foreach value $rest {
                    number $value $where
                }
                if {$length <= 0 || $settle < 0 || $guard < 0} {
                    error "$where: fit needs a positive length, and no negative time"
                }
                dict set recipe length $length
                dict set recipe settle $settle
                dict set recipe guard $guard
            }
            window - wrong {
                set kind [lindex $fields 0]
                if {[llength $rest] != 3} {
                    error "$where: $kind takes on|off T0 T1"
                }
                lassign $rest polarity start stop
                if {$polarity ni {on off}} {
                    error "$where: polarity must be on or off, not '$polarity'"
                }
                number $start $where
                number $stop $where
                if {$stop <= $start} {
                    error "$where: $kind ends before it starts"
                }
                dict lappend recipe [expr {$kind eq "window" ? "windows" : "wrong"}] [list $polarity $start $stop]
            }
            requests {
                if {[llength $rest] != 2} {
                    error "$where: requests takes T0 T1"
                }
                if {[dict exists $recipe requests]} {
                    error "$where: a second requests line"
                }
                lassign $rest start stop
                number $start $where
                number $stop $where
                if {$stop <= $start} {
                    error "$where: requests ends before it starts"
                }
                dict set recipe requests $rest
            }
            default {
                error "$where: unknown line '[lindex $fields 0]'"
            }
        }
    }
    foreach key {supply length} {
        if {![dict exists $recipe $key]} {
            error "$path gives no [expr {$key eq "supply" ? "supply" : "fit"}]"
        }
    }
    foreach polarity {on off} {
        if {[lsearch -index 0 [dict get $recipe windows] $polarity] < 0} {
            error "$path gives no $polarity window"
        }
    }
    return $recipe
}

# crossings of level in one direction (rise or fall), linearly interpolated
proc dump_fit::crossings {times values level direction} {
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$last_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$last_value >= $level && $value < $level}]
        }
        if {$crossed} {
            set share [expr {($level - $last_value) / ($value - $last_value)}]
            lappend edges [expr {$last_time + $share * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# index of the last sample at or before time
proc dump_fit::index_at {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0]} {
        return -1
    }
    while {$low < $high} {
        set middle [expr {($low + $high + 1) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high [expr {$middle - 1}]
        }
    }
    return $low
}

proc dump_fit::value_at {times values time} {
    set index [index_at $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error "no sample at [format %.6g $time] s"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set time0 [lindex $times $index]
    set time1 [lindex $times [expr {$index + 1}]]
    set value0 [lindex $values $index]
    set value1 [lindex $values [expr {$index + 1}]]
    if {$time1 == $time0} {
        return $value1
    }
    return [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
}

# least-squares line through the samples from start to stop, as
# {mean_time mean_value slope}; reading two lines midway between their mean
# times cancels a steady curvature of the waveform
proc dump_fit::line_fit {times values start stop} {
    set first [expr {[index_at $times $start] + 1}]
    if {$first > 0 && [lindex $times [expr {$first - 1}]] == $start} {
        incr first -1
    }
    set last [index_at $times $stop]
    set count [expr {$last - $first + 1}]
    if {$count < 3} {
        error "a line fit from [format %.6g $start] to [format %.6g $stop] s has [expr {max($count, 0)}] samples"
    }
    set window_times [lrange $times $first $last]
    set window_values [lrange $values $first $last]
    set mean_time [expr {[tcl::mathop::+ {*}$window_times] / $count}]
    set mean_value [expr {[tcl::mathop::+ {*}$window_values] / $count}]
    set spread 0.0
    set product 0.0
    foreach time $window_times value $window_values {
        set x [expr {$time - $mean_time}]
        set spread [expr {$spread + $x * $x}]
        set product [expr {$product + $x * ($value - $mean_value)}]
    }
    return [list $mean_time $mean_value [expr {$product / $spread}]]
}

proc dump_fit::line_at {line time} {
    lassign $line centre value slope
    return [expr {$value + $slope * ($time - $centre)}]
}

# last edge at or before time
proc dump_fit::last_before {edges time what} {
    set found ""
    foreach edge $edges {
        if {$edge <= $time} {
            set found $edge
        }
    }
    if {$found eq ""} {
        error "no $what before [format %.6g $time] s"
    }
    return $found
}

proc dump_fit::first_after {edges time} {
    foreach edge $edges {
        if {$edge > $time} {
            return $edge
        }
    }
    return ""
}

# signed value of largest magnitude
proc dump_fit::largest {values} {
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc dump_fit::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc dump_fit::pick {dumps index} {
    return [lmap dump $dumps {lindex $dump $index}]
}

proc dump_fit::in_window {windows polarity time} {
    foreach window $windows {
        lassign $window window_polarity start stop
        if {$window_polarity eq $polarity && $time >= $start && $time <= $stop} {
            return 1
        }
    }
    return 0
}

proc dump_fit::analyse {times columns recipe} {
    variable least_dumps
    set supply [dict get $recipe supply]
    set length [dict get $recipe length]
    set settle [dict get $recipe settle]
    set guard [dict get $recipe guard]
    # Edges are timed where they begin, because vg follows phi_s through
    # the switch's overlap well before the half level.
    set half [expr {0.5 * $supply}]
    set near_high [expr {0.99 * $supply}]
    set near_low [expr {0.01 * $supply}]
    foreach name {vdm vg vref phi_s reset_cap cmp_on cmp_off rst_dm} {
        set $name [dict get $columns $name]
    }
    set data_end [lindex $times end]

    # modulator reset release
    set releases [crossings $times $rst_dm $half fall]
    if {[llength $releases] == 0} {
        error "rst_dm never falls"
    }
    set release [lindex $releases 0]
    set release_start [last_before [crossings $times $rst_dm $near_high fall] $release "rst_dm edge start"]
    set after_start [expr {$release + $settle}]
    set after_stop [expr {$after_start + $length}]
    set rises [crossings $times $phi_s $half rise]
    set falls [crossings $times $phi_s $half fall]
    set starts [crossings $times $phi_s $near_low rise]
    set ends [crossings $times $phi_s $near_high fall]
    set first_rise [first_after $rises $release]
    if {$after_stop > $data_end || ($first_rise ne "" && $after_stop > $first_rise)} {
        error "no room for a line fit after rst_dm falls"
    }
    set line [line_fit $times $vdm $after_start $after_stop]
    set reset_step [expr {[line_at $line $release_start] - [value_at $times $vdm $release_start]}]

    # dumps
    set windows [dict get $recipe windows]
    set results [dict create on {} off {}]
    set wrong_windows [dict get $recipe wrong]
    set wrong 0
    set boundary [expr {$release + $settle}]
    foreach rise $rises {
        if {$rise < $release} {
            continue
        }
        set fall [first_after $falls $rise]
        set on_high [expr {[value_at $times $cmp_on $rise] > $half}]
        set off_high [expr {[value_at $times $cmp_off $rise] > $half}]
        set where "dump at [format %.6g $rise] s"
        if {$on_high && $off_high} {
            error "$where: both comparators are high"
        }
        set polarity [expr {$on_high ? "on" : ($off_high ? "off" : "")}]
        if {$polarity ne "" && [in_window $wrong_windows $polarity $rise]} {
            incr wrong
        }
        set judged [expr {$polarity ne "" && [in_window $windows $polarity $rise]}]
        if {!$judged} {
            if {$fall ne ""} {
                set boundary [expr {$fall + $settle}]
            }
            if {$polarity eq "" && ([in_window $windows on $rise] || [in_window $windows off $rise])} {
                error "$where: neither comparator is high"
            }
            continue
        }
        if {$fall eq ""} {
            error "$where: the run ends inside it"
        }
        set start [last_before $starts $rise "phi_s edge start"]
        set end [last_before $ends $fall "phi_s edge end"]
        set next [first_after $starts $fall]

        # lines before and after
        set before_stop [expr {$start - $guard}]
        set before_start [expr {$before_stop - $length}]
        if {$before_start < $boundary} {
            error "$where: no room for a line fit before it"
        }
        set after_start [expr {$fall + $settle}]
        set after_stop [expr {$after_start + $length}]
        if {$after_stop > $data_end || ($next ne "" && $after_stop > $next)} {
            error "$where: no room for a line fit after it"
        }
        set before [line_fit $times $vdm $before_start $before_stop]
        set after [line_fit $times $vdm $after_start $after_stop]

        # Both lines are read midway between them, where a steady curvature
        # of vdm (the CC-PGA's lag) errs equally in each.
        set middle [expr {0.5 * ([lindex $before 0] + [lindex $after 0])}]
        set delta [expr {[line_at $before $middle] - [line_at $after $middle]}]
        if {$polarity eq "off"} {
            set delta [expr {-$delta}]
        }
        set step [expr {[line_at $after $end] - [value_at $times $vdm $end]}]
        set offset [expr {[value_at $times $vg $end] - [value_at $times $vref $end]}]
        set vg_rest [value_at $times $vg $start]
        set charge [expr {[value_at $times $reset_cap $start] - $vg_rest}]
        set residue [expr {100.0 * ([value_at $times $reset_cap $end] - $vg_rest) / $charge}]
        set tripped [expr {$polarity eq "on" ? $cmp_on : $cmp_off}]
        set free [first_after [crossings $times $tripped $half fall] $rise]
        if {$free eq ""} {
            error "$where: the comparator never releases"
        }
        set release_time [expr {$free - $rise}]
        dict lappend results $polarity [list $delta $step $offset $residue $release_time]
        set boundary [expr {$fall + $settle}]
    }

    foreach polarity {on off} {
        set count [llength [dict get $results $polarity]]
        if {$count < $least_dumps} {
            error "found $count [string toupper $polarity] dumps in the windows, need $least_dumps"
        }
    }
    set on [dict get $results on]
    set off [dict get $results off]
    set all [concat $on $off]
    set figures {}
    lappend figures [list delta_on_mv [expr {1e3 * [mean [pick $on 0]]}]]
    lappend figures [list delta_off_mv [expr {1e3 * [mean [pick $off 0]]}]]
    lappend figures [list dump_step_mv [expr {1e3 * [largest [pick $all 1]]}]]
    lappend figures [list dump_step_on_mv [expr {1e3 * [mean [pick $on 1]]}]]
    lappend figures [list dump_step_off_mv [expr {1e3 * [mean [pick $off 1]]}]]
    lappend figures [list dump_offset_mv [expr {1e3 * [largest [pick $all 2]]}]]
    lappend figures [list crst_residue_pct [expr {abs([largest [pick $all 3]])}]]
    lappend figures [list cmp_release_us [expr {1e6 * [tcl::mathfunc::max {*}[pick $all 4]]}]]
    lappend figures [list reset_step_mv [expr {1e3 * $reset_step}]]
    lappend figures [list dumps_on [llength [dict get $results on]]]
    lappend figures [list dumps_off [llength [dict get $results off]]]
    if {[llength $wrong_windows] > 0} {
        lappend figures [list wrong_dumps $wrong]
    }
    return $figures
}

proc dump_fit::run {folder} {
    set recipe [read_recipe [file join $folder dump.txt]]
    lassign [read_waveforms [file join $folder dump.dat]] times columns
    set figures [analyse $times $columns $recipe]
    if {[dict exists $recipe requests]} {
        lassign [dict get $recipe requests] start stop
        lassign [events::read_waveforms [file join $folder events.dat]] times on off
        set half [expr {0.5 * [dict get $recipe supply]}]
        lappend figures [list overlaps [events::overlaps $times $on $off $half $start $stop]]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    files::post_main [info script] $argv dump_fit::run
}
