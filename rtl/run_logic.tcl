#!/usr/bin/env tclsh
# Icarus benches of the acknowledge logic, run from the project root.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches read_text.tcl]

namespace eval logic {
    variable folder build/logic
    variable benches {
        aer_ack_tb       {rtl/aer_ack.sv rtl/pixel_model.sv rtl/aer_ack_tb.sv}
        aer_ack_reset_tb {rtl/aer_ack.sv rtl/aer_ack_reset_tb.sv}
    }
}


# Checks and failures of one bench's output. A bench that stopped early has
# no RESULT line, and its FAIL lines must match the count it gives.
proc logic::parse {text} {
    set results [regexp -all -inline -line {^RESULT checks (\S+) failures (\S+)$} $text]
    if {[llength $results] == 0} {
        error "no RESULT line"
    }
    if {[llength $results] > 3} {
        error "more than one RESULT line"
    }
    lassign $results -> checks failures
    foreach value [list $checks $failures] {
        if {![string is digit -strict $value]} {
            error "not a count: $value"
        }
    }
    set checks [scan $checks %d]
    set failures [scan $failures %d]
    if {$checks == 0} {
        error "the bench made no check"
    }
    if {$failures > $checks} {
        error "$failures failures in $checks checks"
    }
    set listed [llength [regexp -all -inline -line {^FAIL } $text]]
    if {$listed != $failures} {
        error "$failures failures counted but $listed listed"
    }
    return [list $checks $failures]
}

proc logic::total {texts} {
    set checks 0
    set failures 0
    foreach text $texts {
        lassign [parse $text] more_checks more_failures
        incr checks $more_checks
        incr failures $more_failures
    }
    return [list $checks $failures]
}

# Exec raises on a non-zero exit and on output to stderr, so stderr is
# merged and only the exit status counts.
proc logic::run_tool {log args} {
    set status [catch {exec {*}$args 2>@1} output options]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            error "[lindex $args 0] exited with [lindex [dict get $options -errorcode] 2], see $log"
        }
        error "[lindex $args 0] failed: $output"
    }
    return $output
}

proc logic::run_bench {name sources folder} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    file mkdir $folder
    set image [file join $folder $name.vvp]
    file delete -force $image
    run_tool [file join $folder $name.compile.log] iverilog -g2012 -I rtl -o $image -s $name {*}$sources
    run_tool [file join $folder $name.log] vvp -n $image
    set text [files::read_text [file join $folder $name.log]]
    if {[catch {parse $text} message]} {
        error "$name: $message, see [file join $folder $name.log]"
    }
    return $text
}

proc logic::main {} {
    variable folder
    variable benches
    set texts {}
    foreach {name sources} $benches {
        set text [run_bench $name $sources $folder]
        set listed [lsearch -all -inline -glob [split $text "\n"] "FAIL *"]
        foreach line [lrange $listed 0 19] {
            puts "$name: $line"
        }
        if {[llength $listed] > 20} {
            puts "$name: [expr {[llength $listed] - 20}] more in [file join $folder $name.log]"
        }
        lappend texts $text
    }
    lassign [total $texts] checks failures
    puts "failures = $failures"
    puts "checks = $checks"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} message]} {
        puts stderr "run_logic.tcl: $message"
        exit 1
    }
}
