#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here testlib.tcl]
source [file join $root benches pin_timing_lib.tcl]
set tmp [scratch pin_timing_test]

# a call that must stop with an error whose message matches the pattern
proc refuses {script pattern} {
    if {![catch {uplevel 1 $script} message]} { return 0 }
    return [string match $pattern $message]
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# words
# word w stores w mod 16, so address bit i < 4 moves data bit i alone and bits 4 and 5 move none
set plain {}
for {set w 0} {$w < 64} {incr w} { dict set plain $w [format %04b [expr {$w % 16}]] }
check "no pair moves the data both ways on a single data bit" \
    {[refuses {pick_address_pair $plain 0} "*address bit 0*"]}
check "no pair at all on a bit that moves no data" {[refuses {pick_address_pair $plain 4} "*address bit 4*"]}

# complement pairs on bit 1: words 4k+1 and 4k+3 hold 0110 and 1001, word 9 holds 0101/1010
set code {}
for {set w 0} {$w < 64} {incr w} { dict set code $w 0000 }
dict set code 8 0011
dict set code 10 0101
dict set code 33 0110
dict set code 35 1001
check "bit 1 takes the pair that moves all four bits" {[pick_address_pair $code 1] == 33}
dict set code 33 1100
dict set code 35 0011
dict set code 8 0110
dict set code 10 1001
check "and the lower word when two pairs move as many" {[pick_address_pair $code 1] == 8}
check "complementary pair for the enable tests" {[pick_enable_pair $code] eq {8 10}}
check "reference words" {[ref_word 0] eq "1010" && [ref_word 1] eq "0101" && [ref_word 3] eq "0101"}

write_file $tmp/words.txt "0 0101\n1 0110 # with a comment\n"
check "a missing word is refused" {[refuses {read_words $tmp/words.txt} "*word 2 missing*"]}
set text ""
for {set w 0} {$w < 64} {incr w} { append text "$w [dict get $plain $w]\n" }
write_file $tmp/words.txt [string map {"17 0001" "17 01x1"} $text]
check "a garbled word is refused" {[refuses {read_words $tmp/words.txt} "*line 18*"]}
write_file $tmp/words.txt $text
check "a good table reads" {[dict get [read_words $tmp/words.txt] 37] eq "0101"}
check "no table is refused" {[refuses {read_words $tmp/none.txt} "*cannot read*"]}

# tests and their slots, on words that hold 0110 at even parity and 1001 at odd, so that every
# address bit moves all four data bits
set parity {}
for {set w 0} {$w < 64} {incr w} {
    set n 0
    for {set i 0} {$i < 6} {incr i} { incr n [expr {($w >> $i) & 1}] }
    dict set parity $w [lindex {0110 1001} [expr {$n % 2}]]
}
set tests [dict create]
foreach t [build_tests $parity] { dict set tests [dict get $t name] $t }
check "32 tests" {[dict size $tests] == 32}
set t [dict get $tests a1_rise_setup]
check "a setup test reads the word after the change" {[expected_word $parity [expected_state $t]] eq "1001"}
set t [dict get $tests a1_rise_hold]
check "a hold test reads the word before it" {[expected_word $parity [expected_state $t]] eq "0110"}
set slots [test_slots $parity [dict get $tests cen_rise_setup] 150 3]
check "a disabling setup test follows a read of the other word" \
    {[llength $slots] == 2 && [dict get [lindex $slots 0] expect] eq "0110"
     && [dict get [lindex $slots 1] expect] eq "" && [dict get [lindex [dict get [lindex $slots 1] changes] 0] to] == 1}
set slots [test_slots $parity [dict get $tests cen_rise_hold] 150 3]
check "an enabled hold test reads alone" {[llength $slots] == 1 && [dict get [lindex $slots 0] expect] eq "1001"}

# stimulus: a read of word 0, then A1 rising 150 ps before slot 1's rise, then A1 back low at
# the launch and rising again 40 ps after slot 2's rise
set s0 [read_slot $parity 0 3 warmup]
set s1 [lindex [test_slots $parity [dict get $tests a1_rise_setup] 150 3] 0]
set s2 [lindex [test_slots $parity [dict get $tests a1_rise_hold] 40 3] 0]
set points [stimulus [list $s0 $s1 $s2] 10e-9 100e-12]
set a1 [dict get $points A1]
check "setup edge 150 ps before the source's rise" {[near [lindex $a1 2] 14.85e-9 1e-15] && [lindex $a1 5] == 1}
check "the next launch takes A1 low at the fall" {[near [lindex $a1 6] 20e-9 1e-15] && [lindex $a1 9] == 0}
check "hold edge 40 ps after the source's rise" {[near [lindex $a1 end-3] 25.04e-9 1e-15] && [lindex $a1 end] == 1}
check "A3 holds low throughout" {[dict get $points A3] eq {0 0}}
check "trim code 3" {[dict get $points TRIM0] eq {0 1} && [dict get $points TRIM2] eq {0 0}}
set far [dict replace $s1 changes [list [dict replace [lindex [dict get $s1 changes] 0] x 4600]]]
check "an offset past the half period is refused" {[refuses {stimulus [list $s0 $far] 10e-9 100e-12} "*half period*"]}

# the final check's address sets: on the parity words any set reads other data when a single
# bit is left behind but not when two are, so each set holds one bit
set cover [address_cover $parity]
check "parity words: twelve sets of one bit" {[llength $cover] == 12} $cover
set ok 1
foreach set $cover { lassign $set w m; if {![subsets_differ $parity $w $m]} { set ok 0 } }
check "and each set reads other data with any part left behind" {$ok}
# on words that hold w mod 16 with word 0 alone holding 0000, no set of bits 4 and 5 reads other
# data, so the cover cannot be made
set mod16 {}
for {set w 0} {$w < 64} {incr w} { dict set mod16 $w [format %04b [expr {$w % 16}]] }
check "a bit that no set can check is refused" {[refuses {address_cover $mod16} "*no address set*"]}
# unique data at word 0 and word 33 (100001): three sets
set unique [dict create]
for {set w 0} {$w < 64} {incr w} { dict set unique $w [lindex {0110 1001 1100 0011} [expr {$w % 4}]] }
dict set unique 0 0000
dict set unique 33 0111
set cover [address_cover $unique]
check "first set: all six bits falling into word 0" {[lindex $cover 0] eq {0 63}} $cover
set slots [address_final_slots $unique $cover setup {apply {{test} {return 120}}} 3]
set first [lindex $slots 0]
check "setup: from word 63 to word 0, six changes" \
    {[dict get $first state a] == 63 && [dict get $first expect] eq "0000" && [llength [dict get $first changes]] == 6}
set slots [address_final_slots $unique $cover hold {apply {{test} {return 120}}} 3]
set first [lindex $slots 0]
check "hold: word 0 read, every bit rising after the edge" \
    {[dict get $first state a] == 0 && [dict get $first expect] eq "0000"
     && [dict get [lindex [dict get $first changes] 5] test] eq "a5_rise_hold"}

# waveforms: piecewise-linear nodes sampled on a shared grid
proc pwl_at {points t} {
    set v [lindex $points 1]
    foreach {t0 v0} $points {
        if {$t0 <= $t} { set v $v0; set ta $t0; set va $v0; continue }
        if {[info exists ta] && $t0 > $ta} { return [expr {$va + ($v0 - $va) * ($t - $ta) / ($t0 - $ta)}] }
        return $v0
    }
    return $v
}
proc make_waves {nodes tend} {
    set times {}
    for {set t 0.0} {$t <= $tend} {set t [expr {$t + 5e-12}]} { lappend times $t }
    set w [dict create time $times]
    foreach name {CLKM A0M A1M A2M A3M A4M A5M REFM CEN_NM TRIM0M TRIM1M TRIM2M DOUT0 DOUT1 DOUT2 DOUT3
                  START SAE RWE0 EN0 EN1 EN2 EN3 EN4 EN5 EN6} {
        set points [expr {[dict exists $nodes $name] ? [dict get $nodes $name] : {0 0}}]
        set col {}
        foreach t $times { lappend col [pwl_at $points $t] }
        dict set w $name $col
    }
    return $w
}
# clock pin rises (50 %) at 5.2 ns and 15.2 ns; A1 at the pin crosses 50 % at 5.05 ns; SAE at
# 6.5 ns after WLEN at 5.9 ns; DOUT reads 1001 from 7.0 ns
proc good_nodes {} {
    dict create \
        CLKM {0 0 5.15e-9 0 5.25e-9 1.8 10.15e-9 1.8 10.25e-9 0 15.15e-9 0 15.25e-9 1.8} \
        A1M {0 0 5.0e-9 0 5.1e-9 1.8} \
        SAE {0 0 6.45e-9 0 6.55e-9 1.8 10.3e-9 1.8 10.4e-9 0} \
        RWE0 {0 0 5.85e-9 0 5.95e-9 1.8 7e-9 1.8 7.1e-9 0} \
        START {0 0 5.4e-9 0 5.5e-9 1.8 10.3e-9 1.8 10.4e-9 0} \
        DOUT0 {0 0 6.95e-9 0 7.05e-9 1.8} DOUT3 {0 0 6.95e-9 0 7.05e-9 1.8} \
        DOUT1 {0 1.8 6.95e-9 1.8 7.05e-9 0}
}
set slot [dict create role test kind setup final 0 state [dict create a 8 ref 0 cen 0] \
    changes [list [dict create pin A1 to 1 x 0 test a1_rise_setup]] expect 1001 trim 3]
set w [make_waves [good_nodes] 16e-9]
set v [judge_slot $w $slot 0 10e-9 1.8]
check "right read passes" {[dict get $v pass]} [dict get $v why]
check "setup offset 150 ps" {[near [dict get $v offsets a1_rise_setup] 150 0.5]} [dict get $v offsets]
check "access 1.8 ns" {[near [dict get $v access_ps] 1800 0.5]}
set v [judge_slot [make_waves [dict replace [good_nodes] DOUT1 {0 1.8 7.35e-9 1.8 7.45e-9 0}] 16e-9] $slot 0 10e-9 1.8]
check "access from the last bit to move: DOUT1" {[near [dict get $v access_ps] 2200 0.5]}
set v [judge_slot [make_waves [dict replace [good_nodes] DOUT3 {0 0 7.75e-9 0 7.85e-9 1.8}] 16e-9] $slot 0 10e-9 1.8]
check "and DOUT3" {[near [dict get $v access_ps] 2600 0.5]}
set v [judge_slot $w [dict replace $slot kind hold] 0 10e-9 1.8]
check "the same edge as a hold offset is -150 ps" {[near [dict get $v offsets a1_rise_setup] -150 0.5]}
set v [judge_slot $w [dict replace $slot expect 1000] 0 10e-9 1.8]
check "a wrong word fails" {![dict get $v pass] && [string match "*DOUT 1001, not 1000*" [dict get $v why]]}
set late [dict replace [good_nodes] DOUT0 {0 0 15.2e-9 0 15.3e-9 1.8}]
set v [judge_slot [make_waves $late 16e-9] $slot 0 10e-9 1.8]
check "a bit that settles after the sample point fails" {![dict get $v pass]}
set nosae [dict replace [good_nodes] SAE {0 0}]
set v [judge_slot [make_waves $nosae 16e-9] $slot 0 10e-9 1.8]
check "a read with no SAE fails" {![dict get $v pass] && [string match "*no SAE*" [dict get $v why]]}
set early [dict replace [good_nodes] SAE {0 0 5.6e-9 0 5.7e-9 1.8}]
set v [judge_slot [make_waves $early 16e-9] $slot 0 10e-9 1.8]
check "SAE before WLEN fails" {![dict get $v pass]}
set noedge [dict replace [good_nodes] A1M {0 0}]
check "a pin that never moves is refused" \
    {[refuses {judge_slot [make_waves $noedge 16e-9] $slot 0 10e-9 1.8} "*no edge at pin A1*"]}
set noclock [dict replace [good_nodes] CLKM {0 0}]
check "no clock is refused" {[refuses {judge_slot [make_waves $noclock 16e-9] $slot 0 10e-9 1.8} "*no clock rise*"]}

# two pins in one slot, each with its own offset: A1 150 ps and A4 90 ps before the clock
set two [dict replace $slot changes [list [dict create pin A1 to 1 x 0 test a1_rise_setup] \
                                          [dict create pin A4 to 0 x 0 test a4_fall_setup]]]
set nodes [dict replace [good_nodes] A4M {0 1.8 5.06e-9 1.8 5.16e-9 0}]
set v [judge_slot [make_waves $nodes 16e-9] $two 0 10e-9 1.8]
check "each change has its own offset" \
    {[near [dict get $v offsets a1_rise_setup] 150 0.5] && [near [dict get $v offsets a4_fall_setup] 90 0.5]} \
    [dict get $v offsets]
set nodes [dict replace [good_nodes] A4M {0 0 5.06e-9 0 5.16e-9 1.8}]
check "a pin that moves the wrong way is refused" \
    {[refuses {judge_slot [make_waves $nodes 16e-9] $two 0 10e-9 1.8} "*no edge at pin A4*"]}

# a disabled slot: quiet passes; START, SAE or a DOUT bit moving fails
set off [dict replace $slot expect "" changes {} role prelude]
set quiet [dict create CLKM [dict get [good_nodes] CLKM] DOUT1 {0 1.8}]
set v [judge_slot [make_waves $quiet 16e-9] $off 0 10e-9 1.8]
check "a quiet disabled cycle passes" {[dict get $v pass]} [dict get $v why]
foreach {node points} {START {0 0 6e-9 0 6.1e-9 1.8 6.5e-9 1.8 6.6e-9 0} SAE {0 0 6e-9 0 6.1e-9 1.2}
                       DOUT1 {0 1.8 8e-9 1.8 8.1e-9 0}} {
    set v [judge_slot [make_waves [dict replace $quiet $node $points] 16e-9] $off 0 10e-9 1.8]
    check "$node moving in a disabled cycle fails" {![dict get $v pass]}
}
set v [judge_slot [make_waves [dict replace $quiet SAE {0 0 6e-9 0 6.1e-9 0.6 6.2e-9 0}] 16e-9] $off 0 10e-9 1.8]
check "a runt below half the supply does not" {[dict get $v pass]}

# trim decoder: TRIM pins cross at 0.2 ns, the last enable line at 0.55 ns
set nodes [dict create CLKM [dict get [good_nodes] CLKM] TRIM0M {0 1.8 0.15e-9 1.8 0.25e-9 0} \
    TRIM2M {0 0 0.1e-9 0 0.2e-9 1.8} EN4 {0 1.8 0.3e-9 1.8 0.4e-9 0} EN3 {0 0 0.5e-9 0 0.6e-9 1.8}]
check "trim decoder delay 350 ps" {[near [trim_decode [make_waves $nodes 16e-9] 0 10e-9 1.8] 350 0.5]}
set swapped [dict replace $nodes TRIM0M {0 1.8 0.05e-9 1.8 0.15e-9 0} TRIM2M {0 0 0.2e-9 0 0.3e-9 1.8} \
    EN4 {0 1.8 0.6e-9 1.8 0.7e-9 0} EN3 {0 0 0.4e-9 0 0.5e-9 1.8}]
check "from the later pin and the later line in the other order: 400 ps" \
    {[near [trim_decode [make_waves $swapped 16e-9] 0 10e-9 1.8] 400 0.5]}
dict unset nodes EN3
dict unset nodes EN4
check "no enable line moving is refused" {[refuses {trim_decode [make_waves $nodes 16e-9] 0 10e-9 1.8} "*no trim code*"]}

# wrdata's table, written by ngspice from a stand-in deck
set f [open $tmp/w.sp w]
puts $f "* stand-in for the pin timing bench's waveforms"
set i 0
foreach vector [wave_vectors] {
    set node [string range $vector 2 end-1]
    if {[string match xrom.* $node]} continue
    puts $f "V$i $node 0 PULSE(0 1.8 [expr {$i * 0.1}]n 100p 100p 1n 4n)"
    incr i
}
puts $f ".subckt standin\nVS START 0 DC 0.3\nVE SAE 0 DC 0.4\nxtim tim"
for {set e 0} {$e < 7} {incr e} { puts $f "VEN$e EN$e 0 DC $e" }
puts $f ".ends\n.subckt tim\nVW RWE0 0 DC 1.1\n.ends\nxrom standin"
puts $f ".control\ntran 10p 4n\nset wr_singlescale\nset wr_vecnames\nwrdata $tmp/w.txt [join [wave_vectors] " "]\n.endc\n.end"
close $f
catch {exec sh -c "cd '$tmp' && ngspice -b w.sp > w.log 2>&1"}
set w [read_waves $tmp/w.txt]
check "every vector read" {[dict size $w] == [llength [wave_vectors]] + 1}
check "A0M is the second column" {[near [value_at $w A0M 0.15e-9] 0.9 0.01]}
check "inner nodes by their last name" {[near [value_at $w RWE0 1e-9] 1.1 1e-6] && [near [value_at $w EN6 1e-9] 6 1e-6]}
set f [open $tmp/w.txt]
set lines [split [string trim [read $f]] \n]
close $f
write_file $tmp/short.txt [join [lreplace $lines 5 5 [lrange [lindex $lines 5] 0 end-1]] \n]
check "a short row is refused" {[refuses {read_waves $tmp/short.txt} "*line 6*fields*"]}
write_file $tmp/nan.txt [join [lreplace $lines 5 5 [lreplace [lindex $lines 5] 3 3 nan]] \n]
check "a value that is not a number is refused" {[refuses {read_waves $tmp/nan.txt} "*not a number*"]}
write_file $tmp/header.txt [join [lreplace $lines 0 0 [lrange [lindex $lines 0] 0 end-1]] \n]
check "a header without every vector is refused" {[refuses {read_waves $tmp/header.txt} "*header*"]}
check "no table is refused" {[refuses {read_waves $tmp/none.txt} "*no waveforms*"]}

# search: thresholds known, measured offsets a little off the targets
proc search_run {tests thresholds {jitter 0.4}} {
    set s [search_init $tests {setup_a 120 hold_a -80 setup_ref 120 hold_ref -80 setup_cen 120 hold_cen -80} 40 5 10]
    set runs 0
    set sign 1
    while 1 {
        lassign [search_next $s] triples s
        if {![llength $triples]} break
        if {[incr runs] > 30} { error "no close" }
        foreach {name y final} $triples {
            set y [expr {$y + $sign * $jitter}]
            set sign [expr {-$sign}]
            set s [search_result $s $name $y [expr {$y >= [dict get $thresholds $name]}] $final]
        }
    }
    return $s
}
proc thresholds {tests setup hold} {
    set th {}
    foreach t $tests {
        set name [dict get $t name]
        dict set th $name [expr {[dict get $t kind] eq "setup" ? $setup : $hold}]
    }
    return $th
}
set tests [build_tests $parity]
foreach {case name value} {
    "an active test"             a2_rise_setup  231
    "a following test"           a4_fall_setup  231
    "a following test, the other edge" a5_rise_setup 173
} {
    set th [dict replace [thresholds $tests 140 -60] $name $value]
    set s [search_run $tests $th]
    lassign [search_figure $s setup_a] figure worst
    check "worst setup is $case" {$figure >= $value + 9.5 && $figure <= $value + 16.5 && $worst eq $name} "$figure $worst"
}
set th [dict replace [thresholds $tests 90 -60] a3_fall_hold -12 a1_rise_hold -40 ref_rise_setup 17 cen_fall_setup 63]
set s [search_run $tests $th]
lassign [search_figure $s hold_a] figure worst
check "worst hold over two raised tests" {$figure >= -2 && $figure <= 4.5 && $worst eq "a3_fall_hold"} "$figure $worst"
lassign [search_figure $s setup_ref] figure worst
check "a group below the start looks lower" {$figure >= 100 && $figure <= 106.5} "$figure $worst"
lassign [search_figure $s setup_cen] figure worst
check "and the other test's threshold there" {$worst eq "cen_rise_setup"} $worst
lassign [search_figure $s setup_ref] figure worst
check "a test that read right a guard above its failures takes that pass as its final check" \
    {[dict get $s tests ref_rise_setup final] == [dict get $s tests ref_rise_setup hi]
     && [dict get $s tests ref_rise_setup final] < $figure - 20} [dict get $s tests ref_rise_setup]
# a test that goes either way near its threshold: the figure stays above every failure seen
set s [search_init $tests {setup_a 120 hold_a -80 setup_ref 120 hold_ref -80 setup_cen 120 hold_cen -80} 40 5 10]
set s [search_result $s ref_rise_setup 138 1 0]
set s [search_result $s ref_rise_setup 141 0 0]
check "a failure above a pass takes the pass back" {[dict get $s tests ref_rise_setup hi] eq ""}
set s [search_result $s ref_rise_setup 139 1 0]
check "and a pass below the failure counts for nothing" {[dict get $s tests ref_rise_setup hi] eq ""}
set s [search_result $s ref_rise_setup 151 1 1]
set s [search_result $s ref_rise_setup 152 0 0]
check "and so does a final pass below a failure" {[dict get $s tests ref_rise_setup final] eq ""}
set s [search_result $s a3_rise_setup 100 0 0]
check "a following test that fails becomes active" {"a3_rise_setup" in [dict get $s groups setup_a active]}
check "an open search has no figure" {[refuses {search_figure $s setup_a} "*did not close*"]}

# the flow's constraints
set sdc "set_output_delay -clock clk -max 0.16 \[get_ports {m_a\[*\]}\]
set_output_delay -clock clk -min 0.05 \[get_ports {m_a\[*\]}\]
set_output_delay -clock clk -max 0.2 \[get_ports m_cen_n\]
set_output_delay -clock clk -min -0.03 \[get_ports m_cen_n\]
set_output_delay -clock clk -max 0.17 \[get_ports m_ref\]
set_output_delay -clock clk -min 0.04 \[get_ports m_ref\]
set_output_delay -clock clk -max 0.5 \[get_ports {m_trim\[*\]}\]
"
write_file $tmp/pins.sdc $sdc
set limits [read_macro_pins $tmp/pins.sdc]
check "pin constraints read" {[dict get $limits m_a max] == 0.16 && [dict get $limits m_cen_n min] == -0.03
                              && [dict get $limits m_trim max] == 0.5}
write_file $tmp/pins.sdc [regsub -line {^.*-min 0.04.*$} $sdc ""]
check "a missing hold is refused" {[refuses {read_macro_pins $tmp/pins.sdc} "*-min*m_ref*"]}
write_file $tmp/pins.sdc [string map {"-max 0.2 " "-max 0.2x "} $sdc]
check "a garbled value is refused" {[refuses {read_macro_pins $tmp/pins.sdc} "*not a number*"]}
write_file $tmp/pins.sdc "$sdc\nset_output_delay -clock clk -max 0.3 \[get_ports m_ref\]\n"
check "a second figure for a pin is refused" {[refuses {read_macro_pins $tmp/pins.sdc} "*second*"]}
check "no constraints are refused" {[refuses {read_macro_pins $tmp/none.sdc} "*cannot read*"]}

# the constraints' generator: worst over the corners, plus 20 ps, up to the next 10 ps
proc corner_log {dir corner figures} {
    file mkdir [file join $dir $corner]
    set text "run 1 a0_rise_setup 121.9 ps: right\n"
    foreach {name value} $figures { append text "$name = $value\n" }
    write_file [file join $dir $corner command.log] $text
    return [file join $dir $corner command.log]
}
set generator [file join $root flow macro_pins.tcl]
set logs [list \
    [corner_log $tmp/gen tt {setup_a_ps 141.3 hold_a_ps -60.5 setup_ref_ps 150.0 hold_ref_ps -30.0
                               setup_cen_ps 95.0 hold_cen_ps -51.0 trim_decode_ps 300.1}] \
    [corner_log $tmp/gen ss_cold {setup_a_ps 180.2 hold_a_ps -80.0 setup_ref_ps 120.0 hold_ref_ps -12.0
                                    setup_cen_ps 201.0 hold_cen_ps -49.9 trim_decode_ps 512.0}] \
    [corner_log $tmp/gen ff_hot {setup_a_ps 120.0 hold_a_ps -45.1 setup_ref_ps 99.0 hold_ref_ps -40.0
                                   setup_cen_ps 70.0 hold_cen_ps -60.0 trim_decode_ps 250.0}]]
set rc [catch {exec tclsh $generator $tmp/gen/pins.sdc {*}$logs} out]
check "generator runs" {$rc == 0} $out
if {$rc == 0} {
    set limits [read_macro_pins $tmp/gen/pins.sdc]
    check "A setup from ss_cold: 180.2 ps to 0.21 ns" {[dict get $limits m_a max] == 0.21}
    check "A hold from ff_hot: -45.1 ps to -0.02 ns, so -min 0.02" {[dict get $limits m_a min] == 0.02}
    check "REF setup from tt, hold from ss_cold" {[dict get $limits m_ref max] == 0.17 && [dict get $limits m_ref min] == -0.01}
    check "CEN_N on a grid line: 201 + 20 up to 0.23, -49.9 + 20 up to -0.02" \
        {[dict get $limits m_cen_n max] == 0.23 && [dict get $limits m_cen_n min] == 0.02}
    check "TRIM from its decoder at ss_cold" {[dict get $limits m_trim max] == 0.54}
    set f [open $tmp/gen/pins.sdc]
    set text [read $f]
    close $f
    check "the file says what wrote it" {[string match "# written by flow/macro_pins.tcl*" $text]}
}
set rc [catch {exec tclsh $generator $tmp/gen/pins2.sdc {*}[lreverse $logs]} out]
check "corners in the other order give the same bounds" \
    {$rc == 0 && [read_macro_pins $tmp/gen/pins2.sdc] eq [read_macro_pins $tmp/gen/pins.sdc]}
set bad [corner_log $tmp/bad tt {setup_a_ps 141.3 hold_a_ps -60.5 setup_ref_ps 150.0 hold_ref_ps -30.0
                                 setup_cen_ps 95.0 trim_decode_ps 300.1}]
check "a corner without a figure is refused" {[catch {exec tclsh $generator $tmp/bad.sdc $bad}]}
set bad [corner_log $tmp/nan tt {setup_a_ps 141.3 hold_a_ps nan setup_ref_ps 150.0 hold_ref_ps -30.0
                                 setup_cen_ps 95.0 hold_cen_ps -51.0 trim_decode_ps 300.1}]
check "a figure that is not a number is refused" {[catch {exec tclsh $generator $tmp/bad.sdc $bad}]}
check "no log is refused" {[catch {exec tclsh $generator $tmp/bad.sdc $tmp/none/command.log}]}

file delete -force $tmp
finish
