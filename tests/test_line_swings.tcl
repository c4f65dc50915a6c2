#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
set root [file dirname $here]
set tmp [scratch line_swings_test]

# the energy split's predecode line count, from its comment line to the end of its control block
set f [open [file join $root benches energy_split.sp]]
set deck [read $f]
close $f
set first [string first "* predecode lines:" $deck]
set last [string first ".endc" $deck $first]
check "count section found" {$first >= 0 && $last > $first}
set section [string range $deck $first [expr {$last - 1}]]

set lines {PA0 PA1 PA2 PA3 PAR PB0 PB1 PB2 PB3 PBREF}

# a pulse list {rise fall ...} in ns to a 1.8 V PWL with 50 ps edges
proc pwl {pulses} {
    set p "0 0"
    foreach {r f} $pulses {
        append p " ${r}n 0 [expr {$r + 0.05}]n 1.8 ${f}n 1.8 [expr {$f + 0.05}]n 0"
    }
    return $p
}

# reads 8 to 16: even reads take the reference row (PBREF, PAR), odd reads row 5 (PB1, PA1);
# the pb line rises 0.9 ns after the falling edge and falls at the trip, the pa line rises at the
# delayed start and falls 0.3 ns after the next falling edge; extra holds more pulses a line
proc run {name extra {quiet {}}} {
    global tmp lines section
    foreach l $lines { set p($l) {} }
    for {set n 8} {$n <= 16} {incr n} {
        set t [expr {$n * 10}]
        set pb [expr {$n % 2 ? "PB1" : "PBREF"}]
        set pa [expr {$n % 2 ? "PA1" : "PAR"}]
        lappend p($pb) [expr {$t + 0.9}] [expr {$t + 6.4}]
        lappend p($pa) [expr {$t + 5.7}] [expr {$t + 10.3}]
    }
    foreach {l r f} $extra { lappend p($l) $r $f }
    set dir [file join $tmp $name]
    file mkdir $dir
    set f [open [file join $dir t.sp] w]
    puts $f "* stand-in for the energy split's predecode line count"
    puts $f ".csparam c_vdd_p=1.8"
    foreach l $lines {
        if {$l in $quiet} { set p($l) {} }
        puts $f "V$l $l 0 PWL([pwl [lsort -real $p($l)]])"
    }
    puts $f ".control\ntran 10p 170n 0 50p\n$section.endc\n.end"
    close $f
    return [run_deck $dir]
}

proc fig {figs k} { expr {[dict exists $figs $k] ? [dict get $figs $k] : -1} }

# one rise and one fall a line a read
set figs [run clean {}]
check "clean: 2 crossings at most" {[fig $figs line_crossings_max] == 2} $figs
check "clean: 2 rises a read" {[fig $figs line_rises_max] == 2} $figs

# the read's own pa line pulses in precharge, once in read 11 and twice in read 14, and the
# other way round
set one11 {PA1 110.5 111.0}
set two14 {PAR 140.4 140.7 PAR 141.0 141.4}
set one14 {PAR 140.5 141.0}
set two11 {PA1 110.4 110.7 PA1 111.0 111.4}
set figs [run early_one [concat $one11 $two14]]
check "pulses 1 then 2: 5 crossings" {[fig $figs line_crossings_max] == 5} $figs
check "pulses 1 then 2: 4 rises" {[fig $figs line_rises_max] == 4} $figs
set figs [run early_two [concat $two11 $one14]]
check "pulses 2 then 1: 5 crossings" {[fig $figs line_crossings_max] == 5} $figs
check "pulses 2 then 1: 4 rises" {[fig $figs line_rises_max] == 4} $figs

# a line of another row swings once in read 15: no line twice, but three rises
set figs [run other_row {PB0 150.9 156.4}]
check "another pb line: 2 crossings" {[fig $figs line_crossings_max] == 2} $figs
check "another pb line: 3 rises" {[fig $figs line_rises_max] == 3} $figs

# no pa or no pb line rising: no figures
set figs [run no_pa {} {PA1 PAR}]
check "no pa line: no figures" {![dict exists $figs line_crossings_max] && ![dict exists $figs line_rises_max]} $figs
set figs [run no_pb {} {PB1 PBREF}]
check "no pb line: no figures" {![dict exists $figs line_crossings_max] && ![dict exists $figs line_rises_max]} $figs

file delete -force $tmp
finish
