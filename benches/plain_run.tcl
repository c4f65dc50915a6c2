#!/usr/bin/env tclsh

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

proc fail {dir why} {
    spit $dir/status "failed: $why\n"
    puts "[file tail [file dirname $dir]]/[file tail $dir]: failed: $why"
    exit 1
}

lassign $argv deck process vdd temp res cap seed dir minutes
if {$dir eq ""} {
    puts stderr "usage: plain_run.tcl DECK PROCESS VDD TEMP RES CAP SEED OUTDIR ?MINUTES?"
    puts stderr "  RES, CAP: low, nom or high; SEED: 0 for no mismatch, N for mismatch sample N"
    exit 2
}
if {$minutes eq ""} {
    set minutes 30
}
if {![string is integer -strict $minutes] || $minutes < 1} {
    puts stderr "plain_run.tcl: MINUTES must be a whole number of at least 1"
    exit 2
}
set root [file normalize [file dirname [file dirname [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set combined $pdk/sky130A/libs.tech/combined
set stdcells $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir $dir
set dir [file normalize $dir]
file delete -force $dir/status $dir/figures.txt $dir/run.log

# model includes: the process's .lib section with res and cap swapped in
set section ""
set includes {}
foreach line [split [slurp $combined/sky130.lib.spice] \n] {
    if {[regexp {^\.lib\s+(\S+)} $line -> name]} {
        set section $name
    } elseif {[regexp {^\.endl} $line]} {
        set section ""
    } elseif {$section eq $process && [regexp {^\.include\s+(\S+)} $line -> path]} {
        lappend includes $path
    }
}
if {[llength $includes] == 0} {
    fail $dir "no section $process in sky130.lib.spice"
}
set rescap [dict create low low nom typical high high]
if {![dict exists $rescap $res] || ![dict exists $rescap $cap]} {
    fail $dir "res and cap must be low, nom or high"
}
set header "* run at $process, $vdd V, $temp C"
if {$res ne "nom" || $cap ne "nom"} {
    append header ", res $res, cap $cap"
}
set switches ".param MC_MM_SWITCH=[expr {$seed > 0}]\n.param MC_PR_SWITCH=0\n"
append switches ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
append header \n $switches
foreach path $includes {
    regsub {parameters_res_nom} $path "parameters_res_$res" path
    regsub {parameters_cap_nom} $path "parameters_cap_$cap" path
    regsub {res_typical__cap_typical} $path \
        "res_[dict get $rescap $res]__cap_[dict get $rescap $cap]" path
    if {![file exists $combined/$path]} {
        fail $dir "no model file $combined/$path"
    }
    append header ".include $combined/$path\n"
}
append header ".option seed=[expr {$seed > 0 ? $seed : 1}]\n"
append header ".temp $temp\n.param vdd=$vdd\n.include cells.spice\n"

# bench body: title line and .end dropped, project includes inlined
proc inline {text root} {
    set out ""
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\$ROOT/(\S+)} $line -> rel]} {
            append out [inline [slurp $root/$rel] $root]
        } elseif {![regexp -nocase {^\.end\s*$} $line]} {
            append out [string map [list \$ROOT $root] $line] \n
        }
    }
    return $out
}
set lines [split [slurp $deck] \n]
set inlined [inline [join [lrange $lines 1 end] \n] $root]

# as signoff does: comments dropped, continuation lines joined
set body ""
set control 0
foreach line [split $inlined \n] {
    if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
        continue
    }
    if {[regexp -nocase {^\.control} $line]} {
        set control 1
    } elseif {[regexp -nocase {^\.endc} $line]} {
        set control 0
    } elseif {!$control} {
        regsub {\s+\$\s.*$} $line "" line
    }
    if {[regexp {^\+(.*)$} $line -> rest]} {
        set body "[string trimright $body \n] [string trim $rest]\n"
    } else {
        append body [string trim $line] \n
    }
}

# cells: every leaf netlist, and the kit cells that anything calls
set cells ""
foreach sch [lsort [glob -nocomplain $root/xschem/*.sch]] {
    set leaf $root/build/xschem/[file rootname [file tail $sch]].spice
    if {![file exists $leaf]} {
        fail $dir "no leaf netlist $leaf: run make leaves"
    }
    append cells [slurp $leaf] \n
}
set library [dict create]
set name ""
foreach line [split [slurp $stdcells] \n] {
    if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
        dict set library $name "$line\n"
    } elseif {$name ne ""} {
        dict append library $name "$line\n"
        if {[regexp {^\.ends} $line]} {
            set name ""
        }
    }
}
set called [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} "$body\n$cells"]]
foreach cell $called {
    if {![dict exists $library $cell]} {
        fail $dir "no kit cell $cell"
    }
    append cells [dict get $library $cell] \n
}
spit $dir/cells.spice $cells
spit $dir/run.sp "$header$body.param vdd=$vdd\n$switches.end\n"

# one ngspice thread, a time limit, figures from the log
set start [clock seconds]
cd $dir
set rc [catch {
    exec env OMP_NUM_THREADS=1 timeout ${minutes}m stdbuf -oL ngspice -b run.sp >& run.log << ""
} result options]
set code 0
if {$rc} {
    set code [lindex [dict get $options -errorcode] 2]
    if {$code eq ""} {
        set code 1
    }
}
set elapsed [expr {[clock seconds] - $start}]
set log [slurp $dir/run.log]
set figures ""
foreach line [split $log \n] {
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} $line]} {
        append figures $line \n
    }
}
spit $dir/figures.txt $figures
spit $dir/elapsed "$elapsed\n"
set hit ""
foreach pattern {{Timestep too small} {simulation\(s\) aborted} {Too few parameters.*}
                 {unknown subckt.*} {^Error.*}} {
    if {[regexp -line -nocase -- $pattern $log hit]} {
        break
    }
}
if {$code == 124} {
    fail $dir "timed out after $minutes min"
}
if {$code != 0} {
    fail $dir "ngspice exit $code[expr {$hit ne "" ? ": $hit" : ""}]"
}
if {$hit ne ""} {
    fail $dir "log says '$hit'"
}
if {$figures eq ""} {
    fail $dir "no figure printed"
}
spit $dir/status "ok\n"
puts "[file tail [file dirname $dir]]/[file tail $dir]: ok in $elapsed s"
