proc pins_error {message} { error "pin_timing: $message" }

# a plain decimal number (Tcl's own test would also take nan and inf)
proc is_number {v} { regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v }

source [file join [file dirname [info script]] rom_words.tcl]

# the ROM's words
proc read_words {path} {
    if {[catch {read_expected $path} words]} { pins_error $words }
    return $words
}

proc data_at {words a ref} {
    if {$ref} { return [ref_word [expr {$a & 3}]] }
    return [dict get $words $a]
}

# bits that rise and bits that fall from x to y
proc rises {x y} {
    set n 0
    foreach p [split $x ""] q [split $y ""] { if {$p == 0 && $q == 1} { incr n } }
    return $n
}
proc falls {x y} { rises $y $x }

# a pair is usable when the data move both ways; the most bits moved wins, then the lower word
proc pair_score {x y} {
    set r [rises $x $y]
    set f [falls $x $y]
    if {$r == 0 || $f == 0} { return -1 }
    return [expr {$r + $f}]
}

# word with address bit 'bit' low whose pair with that bit high moves the data most
proc pick_address_pair {words bit} {
    set best -1
    set score 0
    for {set w 0} {$w < 64} {incr w} {
        if {$w & (1 << $bit)} continue
        set s [pair_score [dict get $words $w] [dict get $words [expr {$w | (1 << $bit)}]]]
        if {$s > $score} { set score $s; set best $w }
    }
    if {$best < 0} { pins_error "no word pair moves the data both ways on address bit $bit" }
    return $best
}

# address whose data word and reference word differ most, both ways
proc pick_ref_address {words} {
    set best -1
    set score 0
    for {set w 0} {$w < 64} {incr w} {
        set s [pair_score [dict get $words $w] [ref_word [expr {$w & 3}]]]
        if {$s > $score} { set score $s; set best $w }
    }
    if {$best < 0} { pins_error "no address reads a data word that differs both ways from its reference word" }
    return $best
}

# two addresses with complementary data: a read of the first, then the enable tests at the
# second, so that any stray read in a disabled cycle moves every DOUT bit
proc pick_enable_pair {words} {
    for {set x 0} {$x < 64} {incr x} {
        for {set w 0} {$w < 64} {incr w} {
            if {[rises [dict get $words $x] [dict get $words $w]]
                    + [falls [dict get $words $x] [dict get $words $w]] == 4} {
                if {[pair_score [dict get $words $x] [dict get $words $w]] > 0} { return [list $x $w] }
            }
        }
    }
    pins_error "no two words are complements that move both ways"
}

# tests
# A test changes one pin near the rising edge: setup tests expect the state after the change,
# hold tests the state before it. A disabled expected state expects no read, and the test then
# follows a read of the complementary word.
proc make_test {name group kind pin before after {active 1}} {
    dict create name $name group $group kind $kind pin $pin before $before after $after active $active
}

proc build_tests {words} {
    set tests {}
    for {set i 0} {$i < 6} {incr i} {
        set w0 [pick_address_pair $words $i]
        set w1 [expr {$w0 | (1 << $i)}]
        # a row bit leads the search, and the other bits follow it
        set active [expr {$i == 2}]
        foreach kind {setup hold} {
            lappend tests [make_test a${i}_rise_$kind ${kind}_a $kind A$i \
                [dict create a $w0 ref 0 cen 0] [dict create a $w1 ref 0 cen 0] $active]
            lappend tests [make_test a${i}_fall_$kind ${kind}_a $kind A$i \
                [dict create a $w1 ref 0 cen 0] [dict create a $w0 ref 0 cen 0] $active]
        }
    }
    set wr [pick_ref_address $words]
    foreach kind {setup hold} {
        lappend tests [make_test ref_rise_$kind ${kind}_ref $kind REF \
            [dict create a $wr ref 0 cen 0] [dict create a $wr ref 1 cen 0]]
        lappend tests [make_test ref_fall_$kind ${kind}_ref $kind REF \
            [dict create a $wr ref 1 cen 0] [dict create a $wr ref 0 cen 0]]
    }
    lassign [pick_enable_pair $words] wx we
    foreach kind {setup hold} {
        set t [make_test cen_rise_$kind ${kind}_cen $kind CEN_N \
            [dict create a $we ref 0 cen 0] [dict create a $we ref 0 cen 1]]
        lappend tests [dict replace $t prelude $wx]
        set t [make_test cen_fall_$kind ${kind}_cen $kind CEN_N \
            [dict create a $we ref 0 cen 1] [dict create a $we ref 0 cen 0]]
        lappend tests [dict replace $t prelude $wx]
    }
    return $tests
}

# the state that a test's read must show, and the word it reads (empty: no read)
proc expected_state {test} {
    if {[dict get $test kind] eq "setup"} { return [dict get $test after] }
    return [dict get $test before]
}
proc expected_word {words state} {
    if {[dict get $state cen]} { return "" }
    data_at $words [dict get $state a] [dict get $state ref]
}

# slots
# Slot k launches its inputs at the clock source's fall at k tclk, and its rise at the source
# is at (k + 1/2) tclk. A slot holds the state launched, the changes of pins near the rise, each
# at its own offset x in ps before (setup) or after (hold) the source's rise and each standing
# for one test, the expected word and the trim code.
proc read_slot {words a trim role} {
    set state [dict create a $a ref 0 cen 0]
    dict create role $role state $state kind "" changes {} expect [expected_word $words $state] trim $trim
}

proc pin_of {state pin} {
    switch -glob $pin {
        A* { return [expr {([dict get $state a] >> [string range $pin 1 end]) & 1}] }
        REF { return [dict get $state ref] }
        CEN_N { return [dict get $state cen] }
    }
    pins_error "unknown pin $pin"
}

# A test that expects no read follows a read of its prelude word, unless the slot before it
# already left that word on DOUT (prelude 0).
proc test_slots {words test x trim {final 0} {prelude 1}} {
    set slots {}
    set state [expected_state $test]
    if {[dict get $state cen] && $prelude} {
        if {![dict exists $test prelude]} { pins_error "[dict get $test name] expects no read but has no prelude" }
        lappend slots [read_slot $words [dict get $test prelude] $trim prelude]
    }
    set pin [dict get $test pin]
    set change [dict create pin $pin to [pin_of [dict get $test after] $pin] x $x test [dict get $test name]]
    lappend slots [dict create role test kind [dict get $test kind] final $final state [dict get $test before] \
        changes [list $change] expect [expected_word $words $state] trim $trim]
    return $slots
}

# Address sets for the final check of every address bit in one direction at once: reading word w
# after the bits in mask m change, where no subset of those bits left behind reads the same data.
# The sets chosen cover each bit rising and falling.
proc address_cover {words} {
    set need {}
    for {set i 0} {$i < 6} {incr i} { lappend need $i,0 $i,1 }
    set cover {}
    while {[llength $need]} {
        set best {}
        set gain 0
        for {set w 0} {$w < 64} {incr w} {
            for {set m 1} {$m < 64} {incr m} {
                set g 0
                for {set i 0} {$i < 6} {incr i} {
                    if {($m >> $i) & 1 && "$i,[expr {($w >> $i) & 1}]" in $need} { incr g }
                }
                if {$g > $gain && [subsets_differ $words $w $m]} { set gain $g; set best [list $w $m] }
            }
        }
        if {$best eq ""} { pins_error "no address set checks [lindex $need 0] (bit, level)" }
        lassign $best w m
        lappend cover $best
        set left {}
        foreach n $need {
            lassign [split $n ,] i v
            if {!(($m >> $i) & 1 && (($w >> $i) & 1) == $v)} { lappend left $n }
        }
        set need $left
    }
    return $cover
}

# every nonempty part of mask m, flipped in w, reads other data than w
proc subsets_differ {words w m} {
    for {set p $m} {$p > 0} {set p [expr {($p - 1) & $m}]} {
        if {[dict get $words [expr {$w ^ $p}]] eq [dict get $words $w]} { return 0 }
    }
    return 1
}

# The final check of the address tests of one kind: a slot for each set of the cover, with
# every bit of the set changing at the offset that x_of gives its test.
proc address_final_slots {words cover kind x_of trim} {
    set slots {}
    foreach set $cover {
        lassign $set w m
        # setup: the word after the change is read; hold: the word before it
        set before [expr {$kind eq "setup" ? $w ^ $m : $w}]
        set after [expr {$before ^ $m}]
        set changes {}
        for {set i 0} {$i < 6} {incr i} {
            if {!(($m >> $i) & 1)} continue
            set to [expr {($after >> $i) & 1}]
            set test a${i}_[expr {$to ? "rise" : "fall"}]_$kind
            lappend changes [dict create pin A$i to $to x [{*}$x_of $test] test $test]
        }
        set state [dict create a $before ref 0 cen 0]
        lappend slots [dict create role test kind $kind final 1 state $state changes $changes \
            expect [dict get $words $w] trim $trim]
    }
    return $slots
}

# pin values of a state
proc pin_values {state trim} {
    set v {}
    for {set i 0} {$i < 6} {incr i} { dict set v A$i [expr {([dict get $state a] >> $i) & 1}] }
    dict set v REF [dict get $state ref]
    dict set v CEN_N [dict get $state cen]
    for {set i 0} {$i < 3} {incr i} { dict set v TRIM$i [expr {($trim >> $i) & 1}] }
    return $v
}

proc pin_names {} { list A0 A1 A2 A3 A4 A5 REF CEN_N TRIM0 TRIM1 TRIM2 }

# source time of a change in slot k: the rise less x for setup, plus x for hold
proc change_time {kind change k tclk} {
    set rise [expr {($k + 0.5) * $tclk}]
    if {$kind eq "setup"} { return [expr {$rise - [dict get $change x] * 1e-12}] }
    return [expr {$rise + [dict get $change x] * 1e-12}]
}

# PWL points a pin, 0/1 levels, edges of 'edge' seconds
proc stimulus {slots tclk edge} {
    set points {}
    set last {}
    set k 0
    foreach slot $slots {
        set v [pin_values [dict get $slot state] [dict get $slot trim]]
        set launch [expr {$k * $tclk}]
        set changes {}
        foreach c [dict get $slot changes] {
            if {abs([dict get $c x]) > 0.45 * $tclk * 1e12} {
                pins_error "slot $k: offset [dict get $c x] ps leaves the half period"
            }
            dict set changes [dict get $c pin] [list [change_time [dict get $slot kind] $c $k $tclk] [dict get $c to]]
        }
        foreach p [pin_names] {
            set now [dict get $v $p]
            if {$k == 0} {
                dict set points $p [list 0 $now]
            } elseif {[dict get $last $p] != $now} {
                dict lappend points $p $launch [dict get $last $p] [expr {$launch + $edge}] $now
            }
            if {[dict exists $changes $p]} {
                lassign [dict get $changes $p] t to
                if {$to == $now} { pins_error "slot $k: pin $p does not change" }
                dict lappend points $p $t $now [expr {$t + $edge}] $to
                set now $to
            }
            dict set last $p $now
        }
        incr k
    }
    return $points
}

# the deck of one run
proc write_deck {path slots opts} {
    set tclk [dict get $opts tclk]
    set edge [dict get $opts edge]
    set vdd [dict get $opts vdd]
    set n [llength $slots]
    set points [stimulus $slots $tclk $edge]
    set f [open $path w]
    puts $f "* pin timing: $n slots"
    foreach inc [dict get $opts includes] { puts $f ".include $inc" }
    puts $f ".option [dict get $opts options]"
    puts $f "VDDM VDDM 0 $vdd"
    puts $f "VDDL VDDL 0 $vdd"
    puts $f ""
    puts $f "* clock: 100 ps edges, 50 ohm source, kit clock buffers to the pins, as in the macro bench"
    puts $f "VCK ck_s 0 PULSE(0 $vdd [expr {$tclk / 2}] $edge $edge [expr {$tclk / 2 - $edge}] $tclk)"
    puts $f "RCK ck_s ck_r 50"
    puts $f "xckb1 ck_r 0 0 VDDL VDDL ck_b1 sky130_fd_sc_hd__clkbuf_4"
    puts $f "xckb2 ck_b1 0 0 VDDL VDDL CLKM sky130_fd_sc_hd__clkbuf_4"
    puts $f "xckb3 ck_b1 0 0 VDDL VDDL CLKL sky130_fd_sc_hd__clkbuf_2"
    puts $f ""
    puts $f "* inputs: 50 ohm sources, a kit buffer each"
    foreach p [pin_names] {
        set pwl {}
        foreach {t v} [dict get $points $p] { lappend pwl [format %.3fp [expr {$t * 1e12}]] [expr {$v ? $vdd : 0}] }
        puts $f "V$p s_$p 0 PWL([join $pwl " "])"
        puts $f "R$p s_$p r_$p 50"
        puts $f "xb$p r_$p 0 0 VDDL VDDL ${p}M sky130_fd_sc_hd__buf_2"
    }
    puts $f ""
    puts $f "xrom CLKM CEN_NM A0M A1M A2M A3M A4M A5M REFM TRIM0M TRIM1M TRIM2M DOUT0 DOUT1 DOUT2 DOUT3 VDDM 0 rom_macro"
    puts $f "* DOUT loads: a kit flop's D pin and 5 fF each"
    for {set b 0} {$b < 4} {incr b} {
        puts $f "xdl$b CLKL DOUT$b 0 0 VDDL VDDL fq$b sky130_fd_sc_hd__dfxtp_1"
        puts $f "CL$b DOUT$b 0 5f"
    }
    puts $f ""
    foreach inc [dict get $opts blocks] { puts $f ".include $inc" }
    puts $f ""
    puts $f ".control"
    puts $f "set num_threads=1"
    puts $f "save [join [wave_vectors] " "]"
    # the last slot's read is sampled just before the next rise
    set tstop [expr {($n + 0.5) * $tclk + 1e-9}]
    puts $f "tran 5p [format %.3fp [expr {$tstop * 1e12}]] 0 [dict get $opts tmax]"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "wrdata [dict get $opts table] [join [wave_vectors] " "]"
    puts $f ".endc"
    puts $f ".end"
    close $f
}

proc wave_vectors {} {
    set v {v(CLKM)}
    foreach p [pin_names] { lappend v "v(${p}M)" }
    foreach b {0 1 2 3} { lappend v "v(DOUT$b)" }
    lappend v v(xrom.START) v(xrom.SAE) v(xrom.xtim.RWE0)
    foreach e {0 1 2 3 4 5 6} { lappend v "v(xrom.EN$e)" }
    return $v
}

# waveforms
# Times here are in seconds, as ngspice writes them; offsets and delays leave in ps.
# wrdata with one scale: a header of names, then a row of time and values a point
proc read_waves {path} {
    if {[catch {open $path r} f]} { pins_error "no waveforms in $path" }
    set names {}
    set cols {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        if {$names eq ""} {
            set names $line
            if {[lindex $names 0] ne "time" || [llength $names] != [llength [wave_vectors]] + 1} {
                close $f
                pins_error "$path: header '[string range $line 0 60]' does not name time and the [llength [wave_vectors]] vectors"
            }
            foreach name $names { lappend cols {} }
            continue
        }
        if {[llength $line] != [llength $names]} {
            close $f
            pins_error "$path line $n: [llength $line] fields, header has [llength $names]"
        }
        set i 0
        foreach v $line {
            if {![is_number $v]} { close $f; pins_error "$path line $n: '$v' is not a number" }
            lset cols $i end+1 $v
            incr i
        }
    }
    close $f
    if {[llength [lindex $cols 0]] < 2} { pins_error "$path: no points" }
    set waves [dict create time [lindex $cols 0]]
    foreach name [wave_vectors] col [lrange $cols 1 end] {
        dict set waves [wave_key $name] $col
    }
    return $waves
}

# v(xrom.xtim.RWE0) -> RWE0
proc wave_key {vector} {
    regexp {^v\((.*)\)$} $vector -> node
    return [lindex [split $node .] end]
}

# index of the last point at or before t
proc point_at {times t} {
    set i [lsearch -sorted -real -bisect $times $t]
    return [expr {$i < 0 ? 0 : $i}]
}

proc value_at {waves node t} {
    set times [dict get $waves time]
    set v [dict get $waves $node]
    set i [point_at $times $t]
    if {$i >= [llength $times] - 1} { return [lindex $v end] }
    set t0 [lindex $times $i]
    set t1 [lindex $times $i+1]
    set v0 [lindex $v $i]
    set v1 [lindex $v $i+1]
    if {$t1 <= $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# crossings of 'level' in [ta, tb]: a list of time and direction (rise 1, fall -1)
proc crossings {waves node level ta tb} {
    set times [dict get $waves time]
    set v [dict get $waves $node]
    set i [point_at $times $ta]
    set last [expr {[llength $times] - 1}]
    set out {}
    while {$i < $last} {
        set t0 [lindex $times $i]
        if {$t0 > $tb} break
        set t1 [lindex $times $i+1]
        set v0 [lindex $v $i]
        set v1 [lindex $v $i+1]
        if {($v0 < $level) != ($v1 < $level)} {
            set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            if {$t >= $ta && $t <= $tb} { lappend out $t [expr {$v1 > $v0 ? 1 : -1}] }
        }
        incr i
    }
    return $out
}

proc first_crossing {waves node level ta tb dir} {
    foreach {t d} [crossings $waves $node $level $ta $tb] { if {$d == $dir} { return $t } }
    return ""
}

proc extreme {waves node ta tb which} {
    set times [dict get $waves time]
    set v [dict get $waves $node]
    set m [value_at $waves $node $ta]
    set i [expr {[point_at $times $ta] + 1}]
    set last [llength $times]
    while {$i < $last && [lindex $times $i] < $tb} {
        set m [expr {$which eq "max" ? max($m, [lindex $v $i]) : min($m, [lindex $v $i])}]
        incr i
    }
    set e [value_at $waves $node $tb]
    return [expr {$which eq "max" ? max($m, $e) : min($m, $e)}]
}

# judging
# The clock pin's rise of slot k, found near the source's rise.
proc clock_rise {waves k tclk vh} {
    set src [expr {($k + 0.5) * $tclk}]
    set t [first_crossing $waves CLKM $vh [expr {$src - 0.5e-9}] [expr {$src + 1.5e-9}] 1]
    if {$t eq ""} { pins_error "no clock rise at the macro pin in slot $k" }
    return $t
}

# One slot's verdict as the macro bench takes it: DOUT 50 ps before the next rise, SAE rising
# after WLEN in a read; in a disabled cycle no START, no SAE and no DOUT moving.
proc judge_slot {waves slot k tclk vdd} {
    set vh [expr {$vdd / 2.0}]
    set t0 [clock_rise $waves $k $tclk $vh]
    set t1 [clock_rise $waves [expr {$k + 1}] $tclk $vh]
    set r [dict create clock $t0 pass 1 why {}]
    set expect [dict get $slot expect]
    if {$expect eq ""} {
        if {[extreme $waves START $t0 $t1 max] > $vh} { dict lappend r why "START rose" }
        if {[extreme $waves SAE $t0 $t1 max] > $vh} { dict lappend r why "SAE rose" }
        foreach b {0 1 2 3} {
            if {[extreme $waves DOUT$b $t0 $t1 max] - [extreme $waves DOUT$b $t0 $t1 min] > $vh} {
                dict lappend r why "DOUT$b moved"
            }
        }
    } else {
        set ts [expr {$t1 - 50e-12}]
        set q ""
        foreach b {3 2 1 0} { append q [expr {[value_at $waves DOUT$b $ts] > $vh ? 1 : 0}] }
        dict set r dout $q
        if {$q ne $expect} { dict lappend r why "DOUT $q, not $expect" }
        set tsae ""
        if {[value_at $waves SAE $t0] < $vh} { set tsae [first_crossing $waves SAE $vh $t0 $t1 1] }
        set twl ""
        if {[value_at $waves RWE0 $t0] < $vh} { set twl [first_crossing $waves RWE0 $vh $t0 $t1 1] }
        if {$tsae eq "" || $twl eq "" || $tsae <= $twl} { dict lappend r why "no SAE after WLEN" }
        set last ""
        foreach b {0 1 2 3} {
            foreach {t d} [crossings $waves DOUT$b $vh $t0 $t1] { if {$last eq "" || $t > $last} { set last $t } }
        }
        if {$last ne ""} { dict set r access_ps [expr {($last - $t0) * 1e12}] }
    }
    # each change's offset at the pins
    dict set r offsets {}
    foreach c [dict get $slot changes] {
        set pin [dict get $c pin]
        set tc [change_time [dict get $slot kind] $c $k $tclk]
        set dir [expr {[dict get $c to] ? 1 : -1}]
        set tp [first_crossing $waves ${pin}M $vh [expr {$tc - 0.1e-9}] [expr {$tc + 1.5e-9}] $dir]
        if {$tp eq ""} { pins_error "slot $k: no edge at pin $pin near [format %.4e $tc] s" }
        if {[dict get $slot kind] eq "setup"} {
            dict set r offsets [dict get $c test] [expr {($t0 - $tp) * 1e12}]
        } else {
            dict set r offsets [dict get $c test] [expr {($tp - $t0) * 1e12}]
        }
    }
    if {[llength [dict get $r why]]} { dict set r pass 0 }
    return $r
}

# The trim decoder's delay in slot k: from the last TRIM pin edge after the launch to the last
# enable line crossing before the rise.
proc trim_decode {waves k tclk vdd} {
    set vh [expr {$vdd / 2.0}]
    set ta [expr {$k * $tclk}]
    set tb [expr {($k + 0.5) * $tclk}]
    set tin ""
    foreach i {0 1 2} {
        foreach {t d} [crossings $waves TRIM${i}M $vh $ta $tb] { if {$tin eq "" || $t > $tin} { set tin $t } }
    }
    set ten ""
    foreach e {0 1 2 3 4 5 6} {
        foreach {t d} [crossings $waves EN$e $vh $ta $tb] { if {$ten eq "" || $t > $ten} { set ten $t } }
    }
    if {$tin eq "" || $ten eq ""} { pins_error "slot $k: no trim code change seen at the pins and enable lines" }
    return [expr {($ten - $tin) * 1e12}]
}

# search
# Offsets are taken at the pins. Each group's figure is an offset at which every one of its
# tests reads right, above every offset where one failed. A test reads right at every offset
# above its own threshold, but for a few ps around it the latch may go either way.
#
# Each group bisects a few of its tests, the active ones, with a bracket: every active test has
# read right at an offset no larger than hi, and some test has failed at lo. An active test
# that read right at or below lo cannot be the worst and is not run again. Once the bracket is
# within the resolution, every test of the group must read right at hi plus a guard, in this
# final check or, a guard above its own failures, before it; one that fails there becomes
# active and the bracket opens again. A failure above a test's passing offset
# takes that pass back, and a pass at or below its failing offset counts for nothing.
proc search_init {tests y0 step resolution guard} {
    set s [dict create resolution $resolution guard $guard]
    foreach t $tests {
        set g [dict get $t group]
        set name [dict get $t name]
        if {![dict exists $s groups $g]} {
            dict set s groups $g [dict create tests {} active {} y0 [dict get $y0 $g] down $step]
        }
        set names [dict get $s groups $g tests]
        lappend names $name
        dict set s groups $g tests $names
        if {[dict exists $t active] && [dict get $t active]} {
            set names [dict get $s groups $g active]
            lappend names $name
            dict set s groups $g active $names
        }
        dict set s tests $name [dict create group $g lo "" hi "" final "" step $step]
    }
    dict for {g gs} [dict get $s groups] {
        if {![llength [dict get $gs active]]} { pins_error "group $g has no active test" }
    }
    return $s
}

# the (test, offset, final) triples of the next run, and the state with the next descent's
# step; final marks the check of every test above the closed bracket
proc search_next {s} {
    set runs {}
    dict for {g gs} [dict get $s groups] {
        set active [dict get $gs active]
        set open {}
        foreach name $active {
            if {[dict get $s tests $name hi] eq ""} { lappend open $name }
        }
        if {[llength $open]} {
            # from the start, or up from the last failure, twice as far each time
            foreach name $open {
                set lo [dict get $s tests $name lo]
                if {$lo eq ""} {
                    lappend runs $name [dict get $gs y0] 0
                } else {
                    lappend runs $name [expr {$lo + [dict get $s tests $name step]}] 0
                }
            }
            continue
        }
        lassign [search_bracket $s $g] lo hi
        if {$lo eq ""} {
            # every active test reads right and none has failed: down, twice as far each time
            set m [expr {$hi - [dict get $gs down]}]
            dict set s groups $g down [expr {2 * [dict get $gs down]}]
        } elseif {$hi - $lo > [dict get $s resolution]} {
            set m [expr {($lo + $hi) / 2.0}]
        } else {
            # the final check, where no earlier pass of the test already shows it
            set f [expr {$hi + [dict get $s guard]}]
            foreach name [dict get $gs tests] {
                if {[dict get $s tests $name final] ne ""} continue
                set lo [dict get $s tests $name lo]
                set h [dict get $s tests $name hi]
                if {$h ne "" && $h <= $f && ($lo eq "" || $h >= $lo + [dict get $s guard])} {
                    dict set s tests $name final $h
                } else {
                    lappend runs $name $f 1
                }
            }
            continue
        }
        foreach name $active {
            if {[dict get $s tests $name hi] > $m} { lappend runs $name $m 0 }
        }
    }
    return [list $runs $s]
}

# the group's lo over all its tests (empty if none has failed) and hi over its active tests
# (empty until every one has read right)
proc search_bracket {s g} {
    set lo ""
    foreach name [dict get $s groups $g tests] {
        set l [dict get $s tests $name lo]
        if {$l ne "" && ($lo eq "" || $l > $lo)} { set lo $l }
    }
    set hi ""
    foreach name [dict get $s groups $g active] {
        set h [dict get $s tests $name hi]
        if {$h eq ""} { return [list $lo ""] }
        if {$hi eq "" || $h > $hi} { set hi $h }
    }
    return [list $lo $hi]
}

# a test's verdict at the offset measured at the pins
proc search_result {s name y pass final} {
    set lo [dict get $s tests $name lo]
    set hi [dict get $s tests $name hi]
    if {$pass} {
        if {$lo ne "" && $y <= $lo} { return $s }
        if {$final} {
            dict set s tests $name final $y
        } elseif {$hi eq "" || $y < $hi} {
            dict set s tests $name hi $y
        }
        return $s
    }
    set g [dict get $s tests $name group]
    set active [dict get $s groups $g active]
    if {[lsearch -exact $active $name] < 0} {
        lappend active $name
        dict set s groups $g active $active
    }
    if {$hi ne "" && $y >= $hi} {
        dict set s tests $name hi ""
        dict set s tests $name step [expr {2 * [dict get $s resolution]}]
    } elseif {$lo ne ""} {
        dict set s tests $name step [expr {2 * [dict get $s tests $name step]}]
    }
    if {$lo eq "" || $y > $lo} { dict set s tests $name lo $y }
    set f [dict get $s tests $name final]
    if {$f ne "" && $y >= $f} { dict set s tests $name final "" }
    return $s
}

# a group's figure, the largest offset of the final check once every test has passed it, and
# the test that failed nearest below it
proc search_figure {s g} {
    lassign [search_bracket $s $g] lo hi
    if {$lo eq "" || $hi eq "" || $hi - $lo > [dict get $s resolution]} {
        pins_error "$g: the search did not close (lo '$lo', hi '$hi')"
    }
    set figure ""
    foreach name [dict get $s groups $g tests] {
        set f [dict get $s tests $name final]
        if {$f eq ""} { pins_error "$g: $name has not passed the final check" }
        if {$figure eq "" || $f > $figure} { set figure $f }
        if {[dict get $s tests $name lo] == $lo} { set worst $name }
    }
    return [list $figure $worst]
}

# the macro pins' output delays in the flow's constraints: -max and -min in ns a pin
proc read_macro_pins {path} {
    if {[catch {open $path r} f]} { pins_error "cannot read the flow's macro pin constraints $path" }
    set limits {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {![regexp {^\s*set_output_delay\s} $line]} continue
        if {![regexp {^\s*set_output_delay\s+-clock\s+\S+\s+-(max|min)\s+(\S+)\s+\[get_ports\s+\{?(m_[a-z_]+)(\[\*\])?\}?\]\s*$} \
                $line -> which value pin]} {
            close $f
            pins_error "$path line $n: cannot read '$line'"
        }
        if {![is_number $value]} { close $f; pins_error "$path line $n: '$value' is not a number" }
        if {[dict exists $limits $pin $which]} { close $f; pins_error "$path line $n: a second -$which for $pin" }
        dict set limits $pin $which $value
    }
    close $f
    foreach pin {m_a m_cen_n m_ref} {
        foreach which {max min} {
            if {![dict exists $limits $pin $which]} { pins_error "$path: no -$which output delay for $pin" }
        }
    }
    if {![dict exists $limits m_trim max]} { pins_error "$path: no -max output delay for m_trim" }
    return $limits
}

# runs
# One ngspice run of the slots in the bench's folder; the verdict of each slot in order.
proc run_slots {slots opts tag} {
    set dir [dict get $opts dir]
    set deck [file join $dir $tag.sp]
    set table [file join $dir $tag.txt]
    file delete -force $table
    write_deck $deck $slots [dict replace $opts table $table]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$tag.sp' > '$tag.log' 2>&1"} message]} {
        pins_error "$tag.sp failed (see [file join $dir $tag.log])"
    }
    set f [open [file join $dir $tag.log]]
    set log [read $f]
    close $f
    if {[regexp -line {^Error.*$} $log line]} { pins_error "$tag.sp: $line" }
    set waves [read_waves $table]
    set verdicts {}
    set k 0
    foreach slot $slots {
        lappend verdicts [judge_slot $waves $slot $k [dict get $opts tclk] [dict get $opts vdd]]
        incr k
    }
    return [list $verdicts $waves]
}
