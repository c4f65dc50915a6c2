#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set ctl [file join $root benches ladder_measure.ctl]
set tmp [scratch ladder_measure_test]

# stand-in with edges at fixed times in each cycle, and SL0 and SL2 a given swing in mV below
# VDD for codes 0 to 7 in cycles 12 to 19
proc run {name swings {sae 1}} {
    global ctl tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    set pwl "0 1.8"
    for {set c 0} {$c < 8} {incr c} {
        set t [expr {5 + (12 + $c) * 10}]
        set v [expr {1.8 - [lindex $swings $c] / 1000.0}]
        append pwl " ${t}n [lindex [split $pwl] end] [expr {$t + 0.01}]n $v"
    }
    set f [open [file join $dir t.sp] w]
    puts $f "* stand-in for the ladder bench's measurement test"
    puts $f ".param vdd=1.8\n.csparam c_vdd_p={vdd}"
    puts $f "VDDM VDDM 0 DC 1.8"
    puts $f ".subckt standin"
    if {$sae} { puts $f "VSAE SAE 0 PULSE(0 1.8 6n 100p 100p 3n 10n)" } else { puts $f "VSAE SAE 0 DC 0" }
    puts $f "VWL WLREF 0 PULSE(0 1.8 5.4n 100p 100p 0.3n 10n)"
    puts $f "VRBL RBL 0 PULSE(1.8 0 5.5n 200p 100p 2n 10n)"
    puts $f "VTRIP TRIP 0 PULSE(0 1.8 5.7n 100p 100p 3n 10n)"
    foreach b {0 2 7 8 10 13 15} { puts $f "VBL$b BL$b 0 DC 1.8" }
    puts $f "VBL5 BL5 0 PULSE(1.8 -0.1 5.5n 100p 100p 0.3n 10n)"
    puts $f "VS0 SL0 0 PWL($pwl)\nVS2 SL2 0 PWL($pwl)"
    puts $f "xtim tim\n.ends standin"
    puts $f ".subckt tim"
    foreach g {0 1 2 3 4} { puts $f "VR$g RL$g 0 PULSE(0 1.8 5.2n 100p 100p 3n 10n)" }
    puts $f "VSB STARTB 0 PULSE(1.8 0 5.1n 100p 100p 3n 10n)"
    puts $f "VDC DC 0 PULSE(0 1.8 5.15n 100p 100p 3n 10n)"
    puts $f ".ends tim\nxrom standin"
    puts $f ".include $ctl\n.end"
    close $f
    catch {exec sh -c "cd '$dir' && ngspice -b t.sp > run.log 2>&1"} rc
    set figs {}
    set f [open [file join $dir run.log]]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    close $f
    return $figs
}

# known waveforms
set base {100 150 225 337.5 506.25 759.375 1139.06 1708.6}
set figs [run base $base]
check "all figures printed" {[dict size $figs] == 74}
if {[dict size $figs] == 74} {
    check "swing code 3 = 337.5 mV" {[near [dict get $figs swing_mv_c3] 337.5 0.5]}
    check "steps 1.5" {[near [dict get $figs k_c0] 1.5 0.01] && [near [dict get $figs k_c5] 1.5 0.01]}
    check "start skew 200 ps" {[near [dict get $figs start_skew_ps_c4] 200 2]}
    check "data window 400 ps" {[near [dict get $figs data_window_ps_c4] 400 2]}
    check "replica window 450 ps" {[near [dict get $figs replica_window_ps_c4] 450 2]}
    check "residual -0.111" {[near [dict get $figs residual_c4] -0.1111 0.002] && [near [dict get $figs residual_max] -0.1111 0.002]}
    check "trip to fall 150 ps" {[near [dict get $figs trip_to_fall_max_ps] 150 2]}
    check "SAE 160 ps after the wordline is off" {[near [dict get $figs sae_after_wl_off_min_ps] 160 2]}
    check "slope 4.27 mV/ps at code 7" {[near [dict get $figs slope_max_mv_ps] 4.27 0.02]}
    check "lowest bitline -100 mV" {[near [dict get $figs bl_lowest_mv] -100 1]}
    check "lowest replica bitline 0 mV" {[near [dict get $figs rbl_lowest_mv] 0 1]}
}
# one step of 2.0 among steps of 1.5, early and late
foreach {name sw} {
    early {100 150 225 450 675 1012.5 1518.75 4556.25}
    late  {100 150 225 337.5 506.25 1012.5 1518.75 4556.25}
} {
    set figs [run $name $sw]
    check "$name: landing max 2.0" {[dict exists $figs k_landing_max] && [near [dict get $figs k_landing_max] 2.0 0.01]}
    check "$name: landing min 1.5" {[dict exists $figs k_landing_min] && [near [dict get $figs k_landing_min] 1.5 0.01]}
}
# no sense enable
set figs [run nosae $base 0]
check "no SAE: no swing, no step" {![dict exists $figs swing_mv_c3] && ![dict exists $figs k_landing_min]}
file delete -force $tmp
finish
