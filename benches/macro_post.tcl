#!/usr/bin/env tclsh
proc fail {msg} { puts stderr "macro_post: $msg"; exit 1 }
source [file join [file dirname [info script]] rom_words.tcl]

# cycle samples, one row a cycle under a line of column names
proc read_cycles {path} {
    if {[catch {open $path r} f]} { fail "cannot read cycle samples $path" }
    set rows {}
    set names {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {$names eq ""} { set names $line; continue }
        if {[llength $line] != [llength $names]} {
            fail "$path line $n: [llength $line] fields, header has [llength $names]"
        }
        set row {}
        foreach k $names v $line {
            if {![string is double -strict $v]} { fail "$path line $n: '$v' is not a number" }
            dict set row $k $v
        }
        lappend rows $row
    }
    close $f
    foreach need {c_t c_a c_cen c_ref c_q0 c_q1 c_q2 c_q3 c_mv c_tq c_tsae c_twl
                  c_sl0 c_sl1 c_sl2 c_sl3 c_rl0 c_rl1 c_rl2 c_rl3 c_vdd c_e} {
        if {[lsearch -exact $names $need] < 0} { fail "$path: column $need missing" }
    }
    if {[llength $rows] == 0} { fail "$path: no cycles" }
    return $rows
}

proc read_trim_fail {path} {
    if {[catch {open $path r} f]} { fail "cannot read run log $path" }
    set tf ""
    while {[gets $f line] >= 0} {
        if {[regexp {^\s*trim_fail\s*=\s*([01])\s*$} $line -> v]} { set tf $v }
    }
    close $f
    if {$tf eq ""} { fail "$path: no 'trim_fail = N' line" }
    return $tf
}

# A wrong DOUT bit, DOUT moving or SAE firing in a disabled cycle, a missing or early SAE and
# a failed search each count as a bit error.
proc analyse {rows words trim_fail} {
    set errors [expr {$trim_fail ? 1 : 0}]
    set access -1.0
    set swmin 1e9
    set swmax -1e9
    set sigmin 1e9
    set energy 0.0
    set reads 0
    set disabled 0
    set seen {}
    foreach r $rows {
        set vdd [dict get $r c_vdd]
        set vh [expr {$vdd / 2.0}]
        if {[dict get $r c_cen] > 0.5} {
            # disabled cycle
            incr disabled
            if {[dict get $r c_mv] > $vh} { incr errors }
            if {[dict get $r c_tsae] >= 0} { incr errors }
            set energy [expr {$energy + [dict get $r c_e]}]
            continue
        }
        incr reads
        set energy [expr {$energy + [dict get $r c_e]}]
        set a [expr {int([dict get $r c_a])}]
        if {[dict get $r c_ref] > 0.5} {
            set exp [ref_word [expr {$a & 3}]]
        } else {
            set exp [dict get $words $a]
            dict set seen $a 1
        }
        # SAE must come, and after WLEN
        set tsae [dict get $r c_tsae]
        set twl [dict get $r c_twl]
        if {$tsae < 0 || $twl < 0 || $tsae <= $twl} { incr errors }
        foreach b {3 2 1 0} {
            set e [string index $exp [expr {3 - $b}]]
            set q [expr {[dict get $r c_q$b] > 0.5 ? 1 : 0}]
            if {$q != $e} { incr errors }
            set sl [dict get $r c_sl$b]
            set rl [dict get $r c_rl$b]
            if {$e == 0} {
                set sw [expr {($vdd - $sl) * 1000.0}]
                if {$sw < $swmin} { set swmin $sw }
                if {$sw > $swmax} { set swmax $sw }
                set sig [expr {($rl - $sl) * 1000.0}]
            } else {
                set sig [expr {($sl - $rl) * 1000.0}]
            }
            if {$sig < $sigmin} { set sigmin $sig }
        }
        set tq [dict get $r c_tq]
        if {$tq > $access} { set access $tq }
    }
    if {$reads < 64} { fail "only $reads enabled reads after the search (64 expected)" }
    if {[dict size $seen] < 64} { fail "only [dict size $seen] distinct words read" }
    set res [dict create bit_errors $errors energy_pj [expr {$energy / $reads * 1e12}] \
        signal_mv $sigmin reads $reads disabled $disabled]
    # Leave out the access time or swings when no read gives them, so that their rows fail
    # while bit_errors still counts.
    if {$access >= 0} { dict set res access_ns [expr {$access * 1e9}] }
    if {$swmax > -1e9} { dict set res swing0_min_mv $swmin; dict set res swing0_max_mv $swmax }
    return $res
}

# figures of a run, when called as a script
if {[info exists ::argv0] && [file tail $::argv0] eq "macro_post.tcl"} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    lassign $::argv cyc exp log
    if {$cyc eq ""} { set cyc [file join $dir cycles.txt] }
    if {$exp eq ""} { set exp build/rom/expected.txt }
    if {$log eq ""} { set log [file join $dir run.log] }
    if {[catch {read_expected $exp} words]} { fail $words }
    set res [analyse [read_cycles $cyc] $words [read_trim_fail $log]]
    foreach k {bit_errors access_ns energy_pj swing0_min_mv swing0_max_mv signal_mv} {
        if {![dict exists $res $k]} {
            puts stderr "macro_post: no $k: no read gave it (see bit_errors)"
            continue
        }
        set v [dict get $res $k]
        if {$k eq "bit_errors"} { puts "$k = $v" } else { puts [format "%s = %.4g" $k $v] }
    }
}
