# test_gen_array.tcl: tests of rom/gen_array.tcl (the array generator).
# Run from the project root: tclsh tests/test_gen_array.tcl
# Ends with "N passed, M failed"; exits 1 if any check failed.
#
# - test_code.txt, all_ones.txt and an all-zeros code (written to a temporary folder):
#   every bitline carries 17 contacted drains, every wordline 17 gates (16 cells + edge);
# - stored bits land where the addressing rule says (known answers typed in below, for
#   words of test_code.txt, and for the reference row);
# - the expected-data file has 64 lines "word bits";
# - each tests/cases/bad_*.txt fails with exit 1 and a message naming the line given in its
#   second line ("# expect: line N"); a missing file, a folder, and a bad argument count fail.
# The drain counter itself is first run on a small netlist with a known answer.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set gen rom/gen_array.tcl
set tclsh [info nameofexecutable]
set tmp [file join /tmp "test_gen_array.[pid]"]
file mkdir $tmp

set npass 0
set nfail 0
proc check {name ok {detail ""}} {
    global npass nfail
    if {$ok} {
        incr npass
        puts "PASS $name"
    } else {
        incr nfail
        puts "FAIL $name $detail"
    }
}

# run the generator; returns {exitcode stderr}
proc run_gen {args} {
    global tclsh gen
    set rc [catch {exec $tclsh $gen {*}$args 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    set code 1
    if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        set code [lindex [dict get $opts -errorcode] 2]
    }
    return [list $code $out]
}

# parse a rom_array netlist: dict of instances "name -> {cell n1 n2 n3}" inside .subckt rom_array
proc parse_array {fname} {
    set fh [open $fname r]
    set text [read $fh]
    close $fh
    set inst {}
    set in 0
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {[string match ".subckt rom_array*" $line]} { set in 1; continue }
        if {[string match ".ends*" $line]} { set in 0; continue }
        if {!$in || ![string match -nocase "x*" $line]} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != 5} { error "bad instance line: $line" }
        dict set inst [lindex $f 0] [list [lindex $f 4] [lindex $f 1] [lindex $f 2] [lindex $f 3]]
    }
    return $inst
}

# contacted drains per bitline: rom_cell instances whose BL pin is on BLk
proc drains {inst} {
    set n {}
    for {set c 0} {$c < 16} {incr c} { dict set n "BL$c" 0 }
    dict for {name v} $inst {
        lassign $v cell bl wl vss
        if {$cell eq "rom_cell" && [dict exists $n $bl]} { dict incr n $bl }
    }
    return $n
}

# gates per wordline: any cell whose WL pin is on the line
proc gates {inst} {
    set n {}
    dict for {name v} $inst {
        lassign $v cell bl wl vss
        dict incr n $wl
    }
    return $n
}

# cell at (bitline, wordline): the cell name, or "none" / "many"
proc cell_at {inst bl wl} {
    set found {}
    dict for {name v} $inst {
        lassign $v cell b w vss
        if {$b eq $bl && $w eq $wl} { lappend found $cell }
    }
    if {[llength $found] == 0} { return none }
    if {[llength $found] > 1} { return many }
    return [lindex $found 0]
}

# ---- the counter on a netlist with a known answer: BL0 3 drains (one dummy), BL1 1, rest 0
set fh [open $tmp/known.spice w]
puts $fh ".subckt rom_array BL0 BL1 WL0 WLREF VSS
Xa BL0 WL0 VSS rom_cell
Xb BL1 WL0 VSS rom_cell_nc
Xc BL0 WLREF VSS rom_cell
Xd BL1 WLREF VSS rom_cell
Xe BL0 VSS VSS rom_cell
.ends rom_array"
close $fh
set k [drains [parse_array $tmp/known.spice]]
check "counter: known netlist BL0 = 3" [expr {[dict get $k BL0] == 3}] "got [dict get $k BL0]"
check "counter: known netlist BL1 = 1" [expr {[dict get $k BL1] == 1}] "got [dict get $k BL1]"
check "counter: garbled instance line fails" [catch {
    set fh [open $tmp/garbled.spice w]
    puts $fh ".subckt rom_array BL0 WL0 VSS\nXa BL0 WL0 rom_cell\n.ends"
    close $fh
    parse_array $tmp/garbled.spice
}]

# ---- all-zeros code, written here
set fh [open $tmp/all_zeros.txt w]
puts $fh "# every word 0000"
for {set w 0} {$w < 64} {incr w} { puts $fh 0000 }
close $fh

# ---- good codes: drains and gates
foreach code [list tests/cases/test_code.txt tests/cases/all_ones.txt $tmp/all_zeros.txt] {
    set tag [file tail $code]
    lassign [run_gen $code $tmp/$tag.spice $tmp/$tag.exp] rc out
    check "$tag: generator exits 0" [expr {$rc == 0}] $out
    if {$rc != 0} continue
    set inst [parse_array $tmp/$tag.spice]
    set d [drains $inst]
    set bad {}
    dict for {bl n} $d { if {$n != 17} { lappend bad "$bl=$n" } }
    check "$tag: 17 contacted drains on each of 16 bitlines" [expr {[llength $bad] == 0}] $bad
    set g [gates $inst]
    set bad {}
    for {set r 0} {$r < 16} {incr r} {
        if {![dict exists $g WL$r] || [dict get $g WL$r] != 17} { lappend bad WL$r }
    }
    if {![dict exists $g WLREF] || [dict get $g WLREF] != 17} { lappend bad WLREF }
    check "$tag: 17 gates on each wordline and WLREF" [expr {[llength $bad] == 0}] $bad
    set fh [open $tmp/$tag.spice r]
    set head [split [read $fh] "\n"]
    close $fh
    check "$tag: header says generated, with the command" \
        [expr {[string match "*GENERATED*" [join [lrange $head 0 3]]] &&
               [string match "*tclsh rom/gen_array.tcl $code*" [join [lrange $head 0 3]]]}]
    set fh [open $tmp/$tag.exp r]
    set exp [split [string trim [read $fh]] "\n"]
    close $fh
    check "$tag: expected file has 64 lines" [expr {[llength $exp] == 64}] "got [llength $exp]"
}

# ---- stored bits of test_code.txt where the addressing rule puts them (typed-in answers)
# word w: row w>>2, s = w&3; bit b in column 4b+s; 0 = rom_cell, 1 = rom_cell_nc
set inst [parse_array $tmp/test_code.txt.spice]
set known {
    1  0101
    33 0111
    60 1010
    63 1001
    22 1001
}
foreach {w bits} $known {
    set r [expr {$w >> 2}]
    set s [expr {$w & 3}]
    for {set b 0} {$b < 4} {incr b} {
        set bit [string index $bits [expr {3 - $b}]]
        set want [expr {$bit eq "0" ? "rom_cell" : "rom_cell_nc"}]
        set c [expr {4 * $b + $s}]
        set got [cell_at $inst BL$c WL$r]
        check "test_code word $w bit $b at row $r column $c is $want" [expr {$got eq $want}] "got $got"
    }
}
# the all-0 column 0 has no dummy, the all-1 column 9 has 17, the single-1 column 5 has 1
proc dummies {inst bl} {
    set n 0
    dict for {name v} $inst {
        lassign $v cell b w vss
        if {$b eq $bl && $w eq "VSS" && $cell eq "rom_cell"} { incr n }
    }
    return $n
}
foreach {bl want} {BL0 0 BL9 17 BL5 1} {
    set got [dummies $inst $bl]
    check "test_code: $bl has $want dummies" [expr {$got == $want}] "got $got"
}
# reference row: cell (b,s) stores (b+s) mod 2; words 1010 0101 1010 0101 (bit3..bit0)
set refwords {1010 0101 1010 0101}
set bad {}
for {set s 0} {$s < 4} {incr s} {
    for {set b 0} {$b < 4} {incr b} {
        set bit [string index [lindex $refwords $s] [expr {3 - $b}]]
        set want [expr {$bit eq "0" ? "rom_cell" : "rom_cell_nc"}]
        set got [cell_at $inst BL[expr {4 * $b + $s}] WLREF]
        if {$got ne $want} { lappend bad "b$b s$s: $got" }
    }
}
check "reference row reads 1010 0101 1010 0101" [expr {[llength $bad] == 0}] $bad
# expected data of test_code.txt
set fh [open $tmp/test_code.txt.exp r]
set exp [split [string trim [read $fh]] "\n"]
close $fh
check "expected file: word 33 line" [expr {[lindex $exp 33] eq "33 0111"}] "got '[lindex $exp 33]'"
check "expected file: word 0 line" [expr {[lindex $exp 0] eq "0 0000"}] "got '[lindex $exp 0]'"

# ---- bad codes: exit 1, the message names the file and the line of "# expect: line N"
set bads [lsort [glob -nocomplain tests/cases/bad_*.txt]]
check "bad code files exist" [expr {[llength $bads] >= 5}] "found [llength $bads]"
foreach f $bads {
    set fh [open $f r]
    set lines [split [read $fh] "\n"]
    close $fh
    if {![regexp {# expect: line (\d+)} [lindex $lines 1] -> n]} {
        check "[file tail $f]: has an expect line" 0
        continue
    }
    file delete -force $tmp/bad.spice
    lassign [run_gen $f $tmp/bad.spice] rc out
    check "[file tail $f]: exit 1" [expr {$rc == 1}] "rc $rc"
    check "[file tail $f]: message names $f:$n" [string match "*$f:$n:*" $out] $out
    check "[file tail $f]: writes no netlist" [expr {![file exists $tmp/bad.spice]}]
}
lassign [run_gen tests/cases/no_such_code.txt $tmp/bad.spice] rc out
check "missing code file: exit 1 naming it" \
    [expr {$rc == 1 && [string match "*tests/cases/no_such_code.txt*" $out]}] "rc $rc: $out"
lassign [run_gen tests/cases $tmp/bad.spice] rc out
check "a folder as code file: exit 1 naming it" \
    [expr {$rc == 1 && [string match "*tests/cases*" $out]}] "rc $rc: $out"
lassign [run_gen tests/cases/test_code.txt] rc out
check "one argument: exit 1 with usage" [expr {$rc == 1 && [string match "*usage*" $out]}] "rc $rc: $out"

file delete -force $tmp
puts "$npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
