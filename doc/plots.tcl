#!/usr/bin/env tclsh
# Datasheet plots from one signoff run: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER
# RUN_FOLDER is a configuration's run folder (build/signoff/kasdel). The
# plots are drawn by gnuplot, which CI does not need.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches read_text.tcl]

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_hot}
}

proc plots::need_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "missing or empty: $path"
    }
    return $path
}

# value of a row at a corner, from the run's values.csv
proc plots::value {values row where} {
    set key [list $row $where]
    if {![dict exists $values $key]} {
        error "values.csv has no $row at $where"
    }
    return [dict get $values $key]
}

proc plots::read_values {path} {
    set values [dict create]
    set lines [split [files::read_text [need_file $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header: [lindex $lines 0]"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read: $line"
        }
        lassign $fields row where value
        if {$value ne "" && ![string is double -strict $value]} {
            error "$path: not a number: $line"
        }
        dict set values [list $row $where] $value
    }
    return $values
}

proc plots::gnuplot {script} {
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

proc plots::terminal {out name} {
    return "set terminal pngcairo size 640,400 font 'sans,10'\nset output '[file join $out $name]'\n"
}

# theta at the four corners in both ranges
proc plots::theta {run out} {
    variable corners
    set values [read_values [file join $run spec values.csv]]
    set data [file join $out theta.dat]
    set channel [open $data w]
    set index 0
    foreach corner $corners {
        set row [list $index $corner]
        foreach name {theta_high_on theta_high_off theta_wide_on theta_wide_off} {
            lappend row [value $values $name $corner]
        }
        puts $channel [join $row " "]
        incr index
    }
    close $channel
    gnuplot "[terminal $out theta.png]
set termoption noenhanced
set multiplot layout 1,2
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.6 border -1
set key top left
set grid ytics
set title 'High range, 326 mV'
set ylabel 'theta (%)'
set yrange \[0:2\]
plot '$data' using 3:xtic(2) title 'ON', '' using 4 title 'OFF', 0.6 with lines dashtype 2 lc 'black' title 'limits', 1.6 with lines dashtype 2 lc 'black' notitle
set title 'Wide range, 326 mV'
set yrange \[0:16\]
plot '$data' using 5:xtic(2) title 'ON', '' using 6 title 'OFF', 5 with lines dashtype 2 lc 'black' title 'limits', 13 with lines dashtype 2 lc 'black' notitle
unset multiplot"
    file delete $data
}

# the model's requests for the 100 Hz sinusoid at tt
proc plots::sine {run out} {
    set folder [file join $run spec model_sine tt sine]
    set events [need_file [file join $folder events.dat]]
    set vdm [need_file [file join $folder model_vdm.dat]]
    gnuplot "[terminal $out model_sine.png]
set multiplot layout 2,1
set lmargin 10
set xrange \[10:50\]
set ylabel 'vdm (V)'
unset xlabel
set format x ''
set grid
plot '$vdm' using (\$1 * 1e3):2 with lines lc 'black' notitle
set format x '%g'
set xlabel 'time (ms)'
set ylabel 'requests'
set yrange \[-0.5:1.5\]
set ytics ('OFF' 0, 'ON' 1)
plot '$events' using (\$1 * 1e3):(\$2 < 1.65 ? 1 : 1/0) with points pt 7 ps 0.3 lc 'blue' title 'ON', \
     '' using (\$3 * 1e3):(\$4 < 1.65 ? 0 : 1/0) with points pt 7 ps 0.3 lc 'red' title 'OFF'
unset multiplot"
}

# front-end noise density at the photoreceptor output, every corner
proc plots::noise {run out} {
    variable corners
    set curves {}
    foreach corner $corners {
        set path [need_file [file join $run spec noise $corner noise_density.dat]]
        lappend curves "'$path' using 1:(\$2 * 1e6) with lines title '$corner'"
    }
    gnuplot "[terminal $out noise.png]
set termoption noenhanced
set logscale xy
set grid
set xrange \[1:300\]
set xlabel 'frequency (Hz)'
set ylabel 'noise at vpr (uV/sqrt(Hz))'
plot [join $curves ", "]"
}

# loop gains of the three feedback loops at tt
proc plots::loops {run out} {
    set files [list \
        photoreceptor [need_file [file join $run spec loop_photoreceptor tt loop_gain_100p.dat]] \
        {CC-PGA, high range} [need_file [file join $run spec loop_pga tt loop_gain_high.dat]] \
        modulator [need_file [file join $run spec loop_modulator tt loop_gain.dat]]]
    set magnitude {}
    set phase {}
    foreach {name path} $files {
        lappend magnitude "'$path' using 1:2 with lines title '$name'"
        lappend phase "'$path' using 1:4 with lines title '$name'"
    }
    gnuplot "[terminal $out loops.png]
set multiplot layout 2,1
set lmargin 10
set logscale x
set grid
set xrange \[1e-2:1e9\]
set ylabel 'loop gain (dB)'
set format x ''
plot [join $magnitude ", "], 0 with lines lc 'black' notitle
set format x '10^{%T}'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set key off
plot [join $phase ", "]
unset multiplot"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh doc/plots.tcl RUN_FOLDER OUT_FOLDER"
        exit 2
    }
    lassign $argv run out
    file mkdir $out
    foreach plot {theta sine noise loops} {
        if {[catch {plots::$plot $run $out} message]} {
            puts stderr "plots: $plot: $message"
            exit 1
        }
    }
}
