#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set ctl [file join $root benches ladder_measure.ctl]
set tmp [scratch ladder_measure_test]

# stand-in with edges at fixed times in each cycle; in cycles 12 to 19 (codes 0 to 7) SL0 and SL2
# fall by the given swing in mV 0.6 ns into the cycle and return at 5 ns, BL0 and BL8 by that swing
# over their ratio, and RL0 and RL2 sit the given threshold in mV below VDD meanwhile
# opts: ratio0, ratio2, th0, th2 (lists of 8), vref (cycle -> V at PRE_N's rise),
# late (line -> {cycle mV}: that far off its level 4 ns after PRE_N falls), pre (0: no PRE_N edge)
proc line_pwl {rest values {t1 0.6} {t2 5.0}} {
    set pwl "0 $rest"
    for {set c 0} {$c < 8} {incr c} {
        set t [expr {5 + (12 + $c) * 10}]
        set v [lindex $values $c]
        append pwl " [expr {$t + $t1}]n $rest [expr {$t + $t1 + 0.01}]n $v"
        append pwl " [expr {$t + $t2}]n $v [expr {$t + $t2 + 0.01}]n $rest"
    }
    return $pwl
}
proc late_pwl {rest cycle mv} {
    set t [expr {5 + $cycle * 10 + 9.15}]
    set v [expr {$rest + $mv / 1000.0}]
    return "0 $rest [expr {$t - 0.5}]n $rest [expr {$t - 0.49}]n $v [expr {$t + 0.5}]n $v [expr {$t + 0.51}]n $rest"
}
proc run {name swings {sae 1} args} {
    global ctl tmp
    set o [dict merge [dict create ratio0 {0.96 0.96 0.96 0.96 0.96 0.96 0.96 0.96} \
        ratio2 {0.98 0.98 0.98 0.98 0.98 0.98 0.98 0.98} th0 {180 180 180 180 180 180 180 180} \
        th2 {185 185 185 185 185 185 185 185} vref {} late {} pre 1] $args]
    set dir [file join $tmp $name]
    file mkdir $dir
    set sl {}
    set bl0 {}
    set bl8 {}
    set rl0 {}
    set rl2 {}
    for {set c 0} {$c < 8} {incr c} {
        set sw [expr {[lindex $swings $c] / 1000.0}]
        lappend sl [expr {1.8 - $sw}]
        lappend bl0 [expr {1.8 - $sw / [lindex [dict get $o ratio0] $c]}]
        lappend bl8 [expr {1.8 - $sw / [lindex [dict get $o ratio2] $c]}]
        lappend rl0 [expr {1.8 - [lindex [dict get $o th0] $c] / 1000.0}]
        lappend rl2 [expr {1.8 - [lindex [dict get $o th2] $c] / 1000.0}]
    }
    set f [open [file join $dir t.sp] w]
    puts $f "* stand-in for the ladder bench's measurement test"
    puts $f ".param vdd=1.8\n.csparam c_vdd_p={vdd}"
    puts $f "VDDM VDDM 0 DC 1.8"
    puts $f ".subckt standin"
    if {$sae} { puts $f "VSAE SAE 0 PULSE(0 1.8 6n 100p 100p 3n 10n)" } else { puts $f "VSAE SAE 0 DC 0" }
    if {[dict get $o pre]} { puts $f "VPRE PRE_N 0 PULSE(0 1.8 5.1n 50p 50p 4.95n 10n)" } else { puts $f "VPRE PRE_N 0 DC 0" }
    puts $f "VWL WLREF 0 PULSE(0 1.8 5.4n 100p 100p 0.3n 10n)"
    puts $f "VRBL RBL 0 PULSE(1.8 0 5.5n 200p 100p 2n 10n)"
    puts $f "VTRIP TRIP 0 PULSE(0 1.8 5.7n 100p 100p 3n 10n)"
    set late [dict get $o late]
    foreach b {2 7 10 13 15} {
        if {[dict exists $late BL$b]} {
            puts $f "VBL$b BL$b 0 PWL([late_pwl 1.8 {*}[dict get $late BL$b]])"
        } else {
            puts $f "VBL$b BL$b 0 DC 1.8"
        }
    }
    puts $f "VBL5 BL5 0 PULSE(1.8 -0.1 5.5n 100p 100p 0.3n 10n)"
    puts $f "VS0 SL0 0 PWL([line_pwl 1.8 $sl])\nVS2 SL2 0 PWL([line_pwl 1.8 $sl])"
    puts $f "VB0 BL0 0 PWL([line_pwl 1.8 $bl0])\nVB8 BL8 0 PWL([line_pwl 1.8 $bl8])"
    # VREF at 1.62 V but for short steps across PRE_N's rise in the given cycles
    set pwl "0 1.62"
    foreach {cycle v} [dict get $o vref] {
        set t [expr {5 + $cycle * 10 + 0.13}]
        append pwl " [expr {$t - 0.2}]n 1.62 [expr {$t - 0.19}]n $v [expr {$t + 0.2}]n $v [expr {$t + 0.21}]n 1.62"
    }
    puts $f "VVREF VREF 0 PWL($pwl)"
    foreach {l values} [list 0 $rl0 2 $rl2] {
        if {[dict exists $late RL$l]} {
            # a late step in series, 4 ns after PRE_N falls
            puts $f "VRL$l RL$l rl${l}_late PWL([line_pwl 1.62 $values])"
            puts $f "VRL${l}L rl${l}_late 0 PWL([late_pwl 0 {*}[dict get $late RL$l]])"
        } else {
            puts $f "VRL$l RL$l 0 PWL([line_pwl 1.62 $values])"
        }
    }
    puts $f "xtim tim\n.ends standin"
    puts $f ".subckt tim"
    foreach g {0 1 2 3 4} { puts $f "VR$g RL$g 0 PULSE(0 1.8 5.2n 100p 100p 3n 10n)" }
    puts $f "VSB STARTB 0 PULSE(1.8 0 5.1n 100p 100p 3n 10n)"
    puts $f "VDC DC 0 PULSE(0 1.8 5.15n 100p 100p 3n 10n)"
    puts $f ".ends tim\nxrom standin"
    puts $f ".include $ctl\n.end"
    close $f
    return [run_deck $dir]
}

# known waveforms
set base {100 150 225 337.5 506.25 759.375 1139.06 1708.6}
set figs [run base $base]
check "all figures printed" {[dict size $figs] == 94}
if {[dict size $figs] == 94} {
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
    check "SL against bitline 0.96" {[near [dict get $figs sl_bl_ratio_c3] 0.96 0.002] && [near [dict get $figs sl_bl_ratio_min] 0.96 0.002]}
    check "threshold 180 mV, 0.1 VDD" {[near [dict get $figs threshold_mv_c2] 180 0.5] && [near [dict get $figs threshold_vdd_min] 0.1 0.0003]}
    check "VREF exact" {[near [dict get $figs vref_error_pct] 0 0.002]}
    check "lines restored" {[near [dict get $figs restore_mv] 0 0.05]}
}
# the line rows pick their worst over the right codes, whichever line or cycle holds it
foreach {name opts want} {
    ratio_bit2 {ratio2 {0.5 0.98 0.98 0.90 0.98 0.5 0.98 0.98} ratio0 {0.96 0.96 0.93 0.96 0.96 0.96 0.96 0.96}} {sl_bl_ratio_min 0.90 0.002}
    ratio_bit0 {ratio0 {0.5 0.96 0.96 0.90 0.96 0.5 0.96 0.96} ratio2 {0.98 0.98 0.93 0.98 0.98 0.98 0.98 0.98}} {sl_bl_ratio_min 0.90 0.002}
    threshold_rl2 {th2 {185 185 185 185 170 185 100 185} th0 {180 175 180 180 180 180 180 180}} {threshold_vdd_min 0.09444 0.0003}
    threshold_rl0 {th0 {180 180 180 180 170 180 100 180} th2 {185 175 185 185 185 185 185 185}} {threshold_vdd_min 0.09444 0.0003}
    vref_low {vref {15 1.6119 17 1.62648}} {vref_error_pct 0.5 0.01}
    vref_high {vref {15 1.6281 17 1.61352}} {vref_error_pct 0.5 0.01}
    restore_bl {late {BL13 {17 3} RL2 {13 -2}}} {restore_mv 3.0 0.05}
    restore_rl {late {BL13 {17 -2} RL2 {13 3}}} {restore_mv 3.0 0.05}
} {
    set figs [run $name $base 1 {*}$opts]
    lassign $want key value tolerance
    check "$name: $key = $value" {[dict exists $figs $key] && [near [dict get $figs $key] $value $tolerance]} \
        [expr {[dict exists $figs $key] ? [dict get $figs $key] : "missing"}]
}
# no PRE_N edge: the line figures are not printed
set figs [run nopre $base 1 pre 0]
check "no PRE_N edge: no line figures" {![dict exists $figs sl_bl_ratio_min] && ![dict exists $figs restore_mv] && ![dict exists $figs vref_error_pct]}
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
