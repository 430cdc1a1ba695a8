#!/usr/bin/env tclsh
# Stock ORFS flow on the acknowledge logic, with its slack and route figures

package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] benches read_text.tcl]

namespace eval flow {
    variable corners {slow fast}
}

# Worst setup and hold slack over the corners in corner_slack.tcl's report
proc flow::corner_slack {path corners} {
    set lines [split [string trim [files::read_text $path]] "\n"]
    if {[string trim [lindex $lines 0]] ne "corner check slack_ns"} {
        error "$path: no slack table"
    }
    set slack {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {![regexp {^\s*(\S+)\s+(setup|hold)\s+(-?[0-9]+\.[0-9]+)\s*$} $line -> corner check value]} {
            error "$path:$row: unparsed line \"$line\""
        }
        if {[dict exists $slack $check $corner]} {
            error "$path:$row: $check at $corner given twice"
        }
        # OpenSTA gives 1e30 where nothing is timed
        if {abs($value) > 1e3} {
            error "$path:$row: no timed path for $check at $corner"
        }
        dict set slack $check $corner $value
    }

    set worst {}
    foreach check {setup hold} {
        foreach corner $corners {
            if {![dict exists $slack $check $corner]} {
                error "$path: no $check slack at $corner"
            }
            set value [dict get $slack $check $corner]
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# Violations left by the last pass of the detailed router
proc flow::route_violations {path} {
    set key detailedroute__route__drc_errors
    set text [files::read_text $path]

    # json2dict alone reads "x1" as 1 and ignores trailing text
    if {[catch {json::validate $text} valid] || !$valid || [catch {json::json2dict $text} metrics]} {
        error "$path: not valid JSON"
    }
    if {![dict exists $metrics $key]} {
        error "$path: no $key"
    }
    set count [dict get $metrics $key]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: $key is \"$count\""
    }
    return $count
}

proc flow::run {root} {
    variable corners
    global env

    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the OpenROAD-flow-scripts flow folder"
    }
    set config [file join $root flow config.mk]
    if {![file readable $config]} {
        error "no $config: start from the project's root"
    }

    # fresh run
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work make.log]
    set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2 finish]
    if {[catch {exec {*}$command >& $log} message]} {
        set tail ""
        if {[file readable $log]} {
            set tail [join [lrange [split [string trim [files::read_text $log]] "\n"] end-19 end] "\n"]
        }
        error "the flow failed ($message), log $log:\n$tail"
    }

    # figures
    set design ihp-sg13g2/aer_ack/base
    set slack [corner_slack [file join $work reports $design 6_corner_slack.rpt] $corners]
    set violations [route_violations [file join $work logs $design 5_2_route.json]]
    return [list \
        setup_slack_ns [dict get $slack setup] \
        hold_slack_ns [dict get $slack hold] \
        route_violations $violations]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::run [pwd]} figures]} {
        puts stderr "flow/run.tcl: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
