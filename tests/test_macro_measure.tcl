#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set ctl [file join $root benches macro_measure.ctl]
set post [file join $root benches macro_post.tcl]
set tmp [scratch macro_measure_test]

# pulse for bit i of the cycle count k (cycle k starts at 105 ns + 10k ns), shifted by dt
proc bitpulse {i dt lo hi} {
    set half [expr {(1 << $i) * 10}]
    set d [expr {105 + $half + $dt}]
    return "PULSE($lo $hi ${d}n 100p 100p [expr {$half - 0.1}]n [expr {2 * $half}]n)"
}

# stand-in macro reading word k mod 64 in cycle k, DOUT0 1.5 ns after the clock, stored-0 lines
# 250 mV below VDD at SAE, RL at 1.62 V and 100 uA from the supply
proc deck {dir {dout1_dt 1.2} {ready 1}} {
    global ctl
    set f [open [file join $dir t.sp] w]
    puts $f "* stand-in for the macro bench's measurement test"
    puts $f ".param vdd=1.8 tclk=10n tstop=2.5u tmax=100p"
    puts $f ".csparam c_vdd_p={vdd}\n.csparam c_tclk={tclk}\n.csparam c_tstop_p={tstop}\n.csparam c_tmax={tmax}"
    puts $f "VDDM vddm_s 0 DC 1.8\nRDDM vddm_s VDDM 0.2\nRLOAD VDDM 0 18k"
    puts $f "VCK CLKM 0 PULSE(0 1.8 5n 100p 100p 4.9n 10n)"
    puts $f "VCEN CEN_NM 0 DC 0\nVREF REFM 0 DC 0"
    for {set i 0} {$i < 6} {incr i} { puts $f "VA$i AM$i 0 [bitpulse $i -5 0 1.8]" }
    puts $f "VQ0 DOUT0 0 [bitpulse 0 1.5 0 1.8]"
    puts $f "VQ1 DOUT1 0 [bitpulse 1 $dout1_dt 0 1.8]"
    puts $f "VQ2 DOUT2 0 DC 0\nVQ3 DOUT3 0 DC 0"
    puts $f ".subckt standin\nVSAE SAE 0 PULSE(0 1.8 106n 100p 100p 3n 10n)"
    puts $f "VS0 SL0 0 [bitpulse 0 0 1.55 1.8]\nVS1 SL1 0 [bitpulse 1 0 1.55 1.8]"
    puts $f "VS2 SL2 0 DC 1.55\nVS3 SL3 0 DC 1.55"
    for {set b 0} {$b < 4} {incr b} { puts $f "VR$b RL$b 0 DC 1.62" }
    puts $f "xtim tim\n.ends standin"
    puts $f ".subckt tim\nVW RWE0 0 PULSE(0 1.8 105.5n 100p 100p 3n 10n)\n.ends tim"
    puts $f "xrom standin"
    set r [expr {$ready ? 1.8 : 0}]
    puts $f "VRDY ready_a 0 PWL(0 0 100n 0 100.1n $r)"
    puts $f "VTC0 tc0_a 0 DC 1.8\nVTC1 tc1_a 0 DC 1.8\nVTC2 tc2_a 0 DC 0\nVTF tfail_a 0 DC 0"
    puts $f "VDN done_a 0 PWL(0 0 745n 0 745.1n 1.8)"
    puts $f ".include $ctl"
    puts $f ".end"
    close $f
    set f [open [file join $dir exp.txt] w]
    for {set w 0} {$w < 64} {incr w} { puts $f "$w 00[expr {($w >> 1) & 1}][expr {$w & 1}]" }
    close $f
}

proc run {dir args} {
    global post
    file mkdir $dir
    deck $dir {*}$args
    set rc [catch {exec sh -c "cd '$dir' && ngspice -b t.sp > run.log 2>&1"}]
    set prc [catch {exec tclsh $post [file join $dir cycles.txt] [file join $dir exp.txt] [file join $dir run.log]} out]
    set figs {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return [list $rc $prc $figs]
}

# known waveforms
lassign [run $tmp/good] rc prc figs
check "known waveforms: ngspice and post run" {$rc == 0 && $prc == 0}
if {$prc == 0} {
    check "bit_errors 0" {[dict get $figs bit_errors] == 0}
    check "access 1.50 ns" {[near [dict get $figs access_ns] 1.50 0.01]}
    check "energy 1.8 pJ" {[near [dict get $figs energy_pj] 1.8 0.02]}
    check "swing 250 mV" {[near [dict get $figs swing0_min_mv] 250 1] && [near [dict get $figs swing0_max_mv] 250 1]}
    check "signal 70 mV" {[near [dict get $figs signal_mv] 70 1]}
}
# DOUT1 late by a cycle
lassign [run $tmp/late 10.2] rc prc figs
check "a late DOUT bit is counted as errors" {$prc == 0 && [dict get $figs bit_errors] >= 32}
# search that never ends
lassign [run $tmp/noready 1.2 0] rc prc figs
check "no ready: no figures" {$prc != 0}
file delete -force $tmp
finish
