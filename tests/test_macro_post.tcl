#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set post [file join $root benches macro_post.tcl]
source $post
source [file join $here testlib.tcl]
proc rel_near {a b {tol 1e-6}} { expr {abs($a - $b) <= $tol * max(1.0, abs($b))} }

# word w stores (5w + 3) mod 16
proc code_bits {w} { format %04b [expr {($w * 5 + 3) % 16}] }
set words {}
for {set w 0} {$w < 64} {incr w} { dict set words $w [code_bits $w] }

set cols {c_t c_a c_cen c_ref c_q0 c_q1 c_q2 c_q3 c_mv c_tq c_tsae c_twl
          c_sl0 c_sl1 c_sl2 c_sl3 c_rl0 c_rl1 c_rl2 c_rl3 c_vdd c_e}

# a correct read of word w
proc read_row {w {sw 0.25} {tq 1.5e-9} {e 1.0e-12}} {
    set bits [code_bits $w]
    set r [dict create c_t [expr {$w * 1e-8}] c_a $w c_cen 0 c_ref 0 c_mv 1.8 c_tq $tq \
        c_tsae 1.2e-9 c_twl 0.8e-9 c_vdd 1.8 c_e $e]
    foreach b {3 2 1 0} {
        set v [string index $bits [expr {3 - $b}]]
        dict set r c_q$b $v
        dict set r c_rl$b 1.62
        dict set r c_sl$b [expr {$v ? 1.8 : 1.8 - $sw}]
    }
    return $r
}
proc disabled_row {} {
    set r [read_row 0]
    dict set r c_cen 1
    dict set r c_mv 0.01
    dict set r c_tsae -1
    dict set r c_twl -1
    return $r
}
proc train {} {
    set rows {}
    for {set w 0} {$w < 64} {incr w} {
        lappend rows [read_row $w]
        if {$w == 21 || $w == 42} { lappend rows [disabled_row] }
    }
    return $rows
}

# clean train
set res [analyse [train] $words 0]
check "clean: no bit errors" {[dict get $res bit_errors] == 0}
check "clean: access 1.5 ns" {[rel_near [dict get $res access_ns] 1.5]}
check "clean: swing 250 mV" {[rel_near [dict get $res swing0_min_mv] 250] && [rel_near [dict get $res swing0_max_mv] 250]}
# a stored 0 gives 1.62 - 1.55 V, a stored 1 gives 1.8 - 1.62 V
check "clean: signal 70 mV" {[rel_near [dict get $res signal_mv] 70]}
# 66 cycles of 1 pJ over 64 reads
check "clean: energy per read" {[rel_near [dict get $res energy_pj] [expr {66.0 / 64}]]}
check "clean: 64 reads, 2 disabled" {[dict get $res reads] == 64 && [dict get $res disabled] == 2}

# one wrong bit
set rows [train]
set r [lindex $rows 5]
dict set r c_q0 [expr {1 - [dict get $r c_q0]}]
lset rows 5 $r
check "one wrong bit counts 1" {[dict get [analyse $rows $words 0] bit_errors] == 1}

# worst values in both orders
foreach {i j name} {3 40 "small first" 40 3 "large first"} {
    set rows [train]
    lset rows $i [read_row [dict get [lindex $rows $i] c_a] 0.20 1.0e-9]
    lset rows $j [read_row [dict get [lindex $rows $j] c_a] 0.30 2.0e-9]
    set res [analyse $rows $words 0]
    check "$name: swing min 200" {[rel_near [dict get $res swing0_min_mv] 200]}
    check "$name: swing max 300" {[rel_near [dict get $res swing0_max_mv] 300]}
    check "$name: access 2.0 ns" {[rel_near [dict get $res access_ns] 2.0]}
}

# other error events
set rows [train]
set r [lindex $rows 22]
dict set r c_mv 1.7
lset rows 22 $r
check "DOUT moving in a disabled cycle counts" {[dict get [analyse $rows $words 0] bit_errors] == 1}
set rows [train]
set r [lindex $rows 7]
dict set r c_tsae 0.5e-9
lset rows 7 $r
check "SAE before WLEN counts" {[dict get [analyse $rows $words 0] bit_errors] == 1}
set rows [train]
set r [lindex $rows 9]
dict set r c_tsae -1
lset rows 9 $r
check "missing SAE counts" {[dict get [analyse $rows $words 0] bit_errors] == 1}
check "trim_fail counts" {[dict get [analyse [train] $words 1] bit_errors] == 1}
set rows [train]
set r [lindex $rows 4]
dict set r c_ref 1
dict set r c_a 1
foreach b {3 2 1 0} v {0 1 0 1} { dict set r c_q$b $v }
lset rows 4 $r
lappend rows [read_row 4]
check "reference word 1 reads 0101" {[dict get [analyse $rows $words 0] bit_errors] == 0}

# DOUT that never moves
set rows {}
foreach r [train] {
    foreach b {3 2 1 0} { dict set r c_q$b 0 }
    dict set r c_tq -1
    lappend rows $r
}
set res [analyse $rows $words 0]
check "stuck DOUT: bit errors counted" {[dict get $res bit_errors] > 0}
check "stuck DOUT: no access time" {![dict exists $res access_ns]}

# unreadable inputs
set tmp [scratch macro_post_test]
proc write_cycles {path rows {cols_out ""}} {
    global cols
    if {$cols_out eq ""} { set cols_out $cols }
    set f [open $path w]
    puts $f [join $cols_out " "]
    foreach r $rows {
        set line {}
        foreach c $cols_out { lappend line [dict get $r $c] }
        puts $f [join $line " "]
    }
    close $f
}
set f [open $tmp/exp.txt w]
for {set w 0} {$w < 64} {incr w} { puts $f "$w [code_bits $w]" }
close $f
set f [open $tmp/run.log w]; puts $f "trim_code = 4"; puts $f "trim_fail = 0"; close $f
write_cycles $tmp/good.txt [train]
proc run_post {args} {
    global post
    set rc [catch {exec tclsh $post {*}$args 2>@1} out]
    return [list $rc $out]
}
lassign [run_post $tmp/good.txt $tmp/exp.txt $tmp/run.log] rc out
check "script: clean run prints bit_errors = 0" {$rc == 0 && [regexp {bit_errors = 0\n} "$out\n"]}
check "script: prints all six figures" {[regexp -all {(?n)^\w+ = \S+$} $out] == 6}
lassign [run_post $tmp/missing.txt $tmp/exp.txt $tmp/run.log] rc out
check "script: missing cycles file fails" {$rc != 0}
set f [open $tmp/garbled.txt w]
puts $f [join $cols " "]
puts $f "0 1 0 x"
close $f
lassign [run_post $tmp/garbled.txt $tmp/exp.txt $tmp/run.log] rc out
check "script: garbled line fails" {$rc != 0}
write_cycles $tmp/nocol.txt [train] [lrange $cols 0 end-1]
lassign [run_post $tmp/nocol.txt $tmp/exp.txt $tmp/run.log] rc out
check "script: missing column fails" {$rc != 0}
write_cycles $tmp/short.txt [lrange [train] 0 end-1]
lassign [run_post $tmp/short.txt $tmp/exp.txt $tmp/run.log] rc out
check "script: a short train fails" {$rc != 0}
set f [open $tmp/badexp.txt w]; puts $f "0 10x1"; close $f
lassign [run_post $tmp/good.txt $tmp/badexp.txt $tmp/run.log] rc out
check "script: garbled expected data fails" {$rc != 0}
set f [open $tmp/nolog.log w]; puts $f "nothing"; close $f
lassign [run_post $tmp/good.txt $tmp/exp.txt $tmp/nolog.log] rc out
check "script: run log without trim_fail fails" {$rc != 0}
file delete -force $tmp

finish
