#!/usr/bin/env tclsh
# Tests of the ladder bench's measurement block (benches/ladder_measure.ctl) on a stand-in with
# known waveforms: in cycle n (clock at 5 ns + n x 10 ns) the replica wordlines cross VDD/2 at
# +0.25 ns, the data wordline at +0.45 ns (falling at +0.85 ns), RBL at +0.6 ns and SAE at
# +1.05 ns; SL0 and SL2 sit a chosen swing below VDD. Expected: skew 200 ps, replica time
# 350 ps, tL 450 ps, residual 250 ps, SAE 200 ps after the wordline falls, and the swing steps
# of the chosen swings. Ends with 'N passed, N failed'.
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set ctl [file join $root benches ladder_measure.ctl]
set tmp [scratch ladder_measure_test]

# swings: mV for codes 0..7 (cycles 12..19)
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
    puts $f "VS0 SL0 0 PWL($pwl)\nVS2 SL2 0 PWL($pwl)"
    puts $f "xtim tim\n.ends standin"
    puts $f ".subckt tim"
    foreach g {A C D E} { puts $f "VR$g RWL$g 0 PULSE(0 1.8 5.2n 100p 100p 3n 10n)" }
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

set base {100 150 225 337.5 506.25 759.375 1139.06 1708.6}
set figs [run base $base]
check "all figures printed" {[dict size $figs] == 50}
if {[dict size $figs] == 50} {
    check "swing code 3 = 337.5 mV" {[near [dict get $figs swing_mv_c3] 337.5 0.5]}
    check "steps 1.5" {[near [dict get $figs k_c0] 1.5 0.01] && [near [dict get $figs k_c5] 1.5 0.01]}
    check "skew 200 ps" {[near [dict get $figs skew_ps_c4] 200 2]}
    check "replica time 350 ps" {[near [dict get $figs trep_ps_c4] 350 2]}
    check "tL 450 ps" {[near [dict get $figs tl_ps_c4] 450 2]}
    check "residual 250 ps" {[near [dict get $figs resid_ps_c4] 250 2]}
    check "SAE 200 ps after the wordline falls" {[near [dict get $figs sae_after_wl_off_ps] 200 2]}
}
# one step of 2.0 among 1.5s, early and late in the landing codes, and a 3.0 step outside them
foreach {name sw} {
    early {100 150 225 450 675 1012.5 1518.75 4556.25}
    late  {100 150 225 337.5 506.25 1012.5 1518.75 4556.25}
} {
    set figs [run $name $sw]
    check "$name: landing max 2.0" {[dict exists $figs k_landing_max] && [near [dict get $figs k_landing_max] 2.0 0.01]}
    check "$name: landing min 1.5" {[dict exists $figs k_landing_min] && [near [dict get $figs k_landing_min] 1.5 0.01]}
}
# no sense enable at all (a missing input): no swing and no step may be printed
set figs [run nosae $base 0]
check "no SAE: no swing, no step" {![dict exists $figs swing_mv_c3] && ![dict exists $figs k_landing_min]}
file delete -force $tmp
finish
