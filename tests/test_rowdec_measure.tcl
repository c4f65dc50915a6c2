#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set ctl [file join $root benches rowdec_measure.ctl]
set tmp [scratch rowdec_measure_test]

# rows of reads 0 to 7 as the bench reads them, 16 for the reference row
set rows {15 0 16 5 16 15 10 0}

# a list of {time value} points in ns and V to a PWL
proc pwl {points} {
    set p "0 [lindex $points 1]"
    foreach {t v} $points { append p " ${t}n $v" }
    return $p
}

# stand-in with linear edges at fixed times in each read t0 = 5 + 10 n ns, given at half supply:
# START rises at +0.225, the pa decode falls at +0.25, WDC falls at +0.525, the wordline rises
# from +0.7 (10-90 % in rise ps, half supply at +0.8 for 160 ps), TRIP rises at +1.225, the
# wordline falls from +1.3 (10-90 % in 80 ps, half supply at +1.35); the new pb line reaches 90 %
# at -3.9; slow holds {read rise_ps}; bump puts a wordline of another row at 20 mV in read 5;
# drop leaves out one read's wordline and nodecode its pa decode
proc run {name {slow {}} {bump 0} {drop -1} {nodecode -1}} {
    global ctl tmp rows
    set wl {}
    for {set r 0} {$r < 17} {incr r} { set pts($r) {0 0} }
    foreach k {START WDC TRIP PB0 PB1 PB2 PB3 PBREF PA0_N PA1_N PA2_N PA3_N PAR_N} {
        set pts($k) [expr {$k in {WDC PA0_N PA1_N PA2_N PA3_N PAR_N} ? {0 1.8} : {0 0}}]
    }
    for {set n 0} {$n < 8} {incr n} {
        set t0 [expr {5 + 10 * $n}]
        set r [lindex $rows $n]
        set rise 160.0
        if {[dict exists $slow $n]} { set rise [dict get $slow $n] }
        lappend pts(START) [expr {$t0 + 0.2}] 0 [expr {$t0 + 0.25}] 1.8 [expr {$t0 + 5.2}] 1.8 [expr {$t0 + 5.25}] 0
        lappend pts(WDC) [expr {$t0 + 0.5}] 1.8 [expr {$t0 + 0.55}] 0 [expr {$t0 + 5.6}] 0 [expr {$t0 + 5.65}] 1.8
        lappend pts(TRIP) [expr {$t0 + 1.2}] 0 [expr {$t0 + 1.25}] 1.8 [expr {$t0 + 5.5}] 1.8 [expr {$t0 + 5.55}] 0
        set pa [expr {$r == 16 ? "PAR_N" : "PA[expr {$r / 4}]_N"}]
        set pb [expr {$r == 16 ? "PBREF" : "PB[expr {$r % 4}]"}]
        if {$n != $nodecode} {
            lappend pts($pa) [expr {$t0 + 0.225}] 1.8 [expr {$t0 + 0.275}] 0 [expr {$t0 + 5.2}] 0 [expr {$t0 + 5.25}] 1.8
        }
        # the pb line reaches 90 % at -3.9 ns
        lappend pts($pb) [expr {$t0 - 4.0}] 0 [expr {$t0 - 3.8889}] 1.8 [expr {$t0 + 1.3}] 1.8 [expr {$t0 + 1.35}] 0
        if {$n != $drop} {
            # linear edges: 10-90 % is 0.8 of the full edge
            set tr [expr {$rise / 0.8e3}]
            set tf [expr {80 / 0.8e3}]
            lappend pts($r) [expr {$t0 + 0.7}] 0 [expr {$t0 + 0.7 + $tr}] 1.8 \
                [expr {$t0 + 1.3}] 1.8 [expr {$t0 + 1.3 + $tf}] 0
        }
        if {$bump && $n == 5} { lappend pts(3) [expr {$t0 + 1}] 0 [expr {$t0 + 1.1}] 0.02 [expr {$t0 + 1.2}] 0 }
    }
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir t.sp] w]
    puts $f "* stand-in for the row decoder bench's measurement test"
    puts $f ".csparam c_vdd_p=1.8"
    foreach k {START WDC TRIP PB0 PB1 PB2 PB3 PBREF} { puts $f "V$k $k 0 PWL([pwl $pts($k)])" }
    for {set r 0} {$r < 16} {incr r} { puts $f "VWL$r WL$r 0 PWL([pwl $pts($r)])" }
    puts $f "VWLREF WLREF 0 PWL([pwl $pts(16)])"
    puts $f ".subckt decode"
    foreach k {PA0_N PA1_N PA2_N PA3_N PAR_N} { puts $f "V$k $k 0 PWL([pwl $pts($k)])" }
    puts $f ".ends decode\nxpd decode"
    puts $f ".include $ctl\n.end"
    close $f
    return [run_deck $dir]
}

proc fig {figs k} { expr {[dict exists $figs $k] ? [dict get $figs $k] : -1e9} }

# known waveforms
set figs [run base]
check "rise 160 ps" {[near [fig $figs wl_rise_max_ps] 160 1]} $figs
check "fall 80 ps" {[near [fig $figs wl_fall_max_ps] 80 1]}
check "delayed start to wordline 275 ps" {[near [fig $figs wdc_to_wl_ref_ps] 275 2] && [near [fig $figs wdc_to_wl_data_max_ps] 275 2]}
check "data against reference 0 ps" {[near [fig $figs data_against_ref_ps] 0 2]}
check "trip to fall 125 ps" {[near [fig $figs trip_to_wl_fall_max_ps] 125 2]}
check "START to wordline 575 ps" {[near [fig $figs start_to_wl_max_ps] 575 2]}
check "row ready 275 ps before the delayed start" {[near [fig $figs setup_min_ps] 275 2]}
check "other wordlines at 0 mV" {[near [fig $figs wl_off_max_mv] 0 1]}

# one slow rise, on a reference read and on a data read, early and late
foreach {name slow} {ref_early {2 240 6 200} data_early {3 240 4 200} ref_late {7 200 4 240}} {
    set figs [run $name $slow]
    check "$name: rise max 240 ps" {[near [fig $figs wl_rise_max_ps] 240 1]} $figs
}
# a slow data read starts its wordline later than the reference reads
set figs [run data_late {5 320}]
check "slow data read: later than the reference" {[fig $figs data_against_ref_ps] > 10} $figs

# another row's wordline at 20 mV
set figs [run bump {} 1]
check "other wordline at 20 mV" {[near [fig $figs wl_off_max_mv] 20 1]} $figs

# a read with no wordline: no figures
set figs [run nowl {} 0 4]
check "no wordline: no figures" {![dict exists $figs wl_rise_max_ps] && ![dict exists $figs setup_min_ps]} $figs

# a read whose pa decode never falls: no figures
set figs [run nodecode {} 0 -1 5]
check "no pa decode: no figures" {![dict exists $figs wl_rise_max_ps] && ![dict exists $figs setup_min_ps]} $figs

file delete -force $tmp
finish
