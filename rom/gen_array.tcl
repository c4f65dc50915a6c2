# gen_array.tcl: types out the wander-rom cell array as a SPICE subcircuit from a code file.
#
# Usage: tclsh rom/gen_array.tcl CODEFILE OUTFILE [EXPECTED]
#
# CODEFILE: 64 data lines, one word each, word 0 first, each exactly 4 binary digits
#   bit3..bit0 (bit 3 leftmost). '#' starts a comment; blank lines are ignored.
# OUTFILE: .subckt rom_array BL0 ... BL15 WL0 ... WL15 WLREF VSS
# EXPECTED (optional): 64 lines "WORD BITS" (decimal word address, then bit3..bit0 as in the
#   code file), word 0 first, with no comments, for a post script to compare DOUT against.
#
# A bad code file (missing, unreadable, wrong count of words, a bad digit or length) stops
# with exit code 1 and a message "gen_array: FILE:LINE: ..." on stderr; nothing is written.
#
# Array rules (architecture: Top level, Blocks; review R3, R8):
#   word w: row r = w >> 2 (A[5:2]), s = w & 3 (A[1:0]); bit b sits in column 4b+s on row r.
#   stored 0 = rom_cell (drain contacted to BL), stored 1 = rom_cell_nc (no drain contact).
#   reference row on WLREF: cell (b,s) in column 4b+s stores (b+s) mod 2.
#   dummy drains: at each column's foot, 17 - (stored 0s in the column, reference row
#   included) rom_cell instances with WL at VSS, so every bitline carries 17 contacted drains.
#   edge dummy: one rom_cell_nc on each wordline (BL at VSS), the row's 17th gate.
#   wire estimates: Cw_BLk per bitline, Cw_WLr per wordline (plain C).

set NWORDS 64
set NROWS 16
set NCOLS 16
set NDRAINS 17

# wire estimate assumptions (see the header written below)
set pitch_bl_um 1.0   ;# cell pitch along the bitline (one row)
set pitch_wl_um 1.5   ;# cell pitch along the wordline (one column)
set met1_fF_um 0.1
set poly_fF_um 0.12

proc fail {msg} {
    puts stderr "gen_array: $msg"
    exit 1
}

proc read_code {fname} {
    global NWORDS
    if {![file exists $fname]} { fail "$fname: no such file" }
    if {![file isfile $fname]} { fail "$fname: not a regular file" }
    if {![file readable $fname]} { fail "$fname: not readable" }
    if {[catch {open $fname r} fh]} { fail "$fname: cannot open: $fh" }
    if {[catch {read $fh} text]} { close $fh; fail "$fname: cannot read: $text" }
    close $fh
    set words {}
    set lineno 0
    foreach line [split $text "\n"] {
        incr lineno
        set hash [string first "#" $line]
        if {$hash >= 0} { set line [string range $line 0 [expr {$hash - 1}]] }
        set data [string trim $line]
        if {$data eq ""} continue
        if {[llength $words] >= $NWORDS} {
            fail "$fname:$lineno: word [llength $words] is past the last word ([expr {$NWORDS - 1}]): $NWORDS words expected"
        }
        if {![regexp {^[01]+$} $data]} {
            fail "$fname:$lineno: '$data' is not a word of binary digits"
        }
        if {[string length $data] != 4} {
            fail "$fname:$lineno: '$data' has [string length $data] digits, 4 expected"
        }
        lappend words $data
    }
    # split gives one element past a final newline: the last line is the one before it
    if {[string index $text end] eq "\n"} { incr lineno -1 }
    if {[llength $words] != $NWORDS} {
        fail "$fname:$lineno: end of file after [llength $words] words, $NWORDS expected"
    }
    return $words
}

# stored bit of (row, column) from the word list: bit b of word 4r+s is in column 4b+s
proc stored {words r c} {
    set b [expr {$c >> 2}]
    set s [expr {$c & 3}]
    set w [lindex $words [expr {4 * $r + $s}]]
    return [string index $w [expr {3 - $b}]]
}

proc ref_stored {c} {
    set b [expr {$c >> 2}]
    set s [expr {$c & 3}]
    return [expr {($b + $s) % 2}]
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh rom/gen_array.tcl CODEFILE OUTFILE \[EXPECTED\]"
    exit 1
}
lassign $argv codefile outfile expfile
set words [read_code $codefile]

set L {}
lappend L "* rom_array: wander-rom cell array, 16 rows x 16 columns + reference row + dummy drains."
lappend L "* GENERATED FILE, DO NOT EDIT. Made by:"
lappend L "*   tclsh rom/gen_array.tcl $codefile $outfile"
lappend L "* from the code file $codefile. Change the code file or rom/gen_array.tcl and run it again."
lappend L "*"
lappend L "* word w: row r = w >> 2 (A\[5:2\]), s = w & 3 (A\[1:0\]); bit b of word w is column 4b+s."
lappend L "* stored 0 = rom_cell (drain contacted to BL); stored 1 = rom_cell_nc (no drain contact)."
lappend L "* reference row (WLREF): cell (b,s) stores (b+s) mod 2; as bit3..bit0 its words read"
lappend L "*   s=0: 1010, s=1: 0101, s=2: 1010, s=3: 0101."
lappend L "* dummy drains: rom_cell with WL at VSS at each column's foot, 17 - (stored 0s of the"
lappend L "*   column, reference row included), so every bitline carries 17 contacted drains."
lappend L "* edge dummy: one rom_cell_nc per wordline (BL at VSS): 16 cells + 1 dummy gate a row."
lappend L "* wire estimates (plain C): cell pitch $pitch_bl_um um along a bitline, $pitch_wl_um um along a"
lappend L "*   wordline; bitline 17 pitches of met1; wordline 16 pitches of poly under a met1 strap."
set ports {}
for {set c 0} {$c < $NCOLS} {incr c} { lappend ports "BL$c" }
for {set r 0} {$r < $NROWS} {incr r} { lappend ports "WL$r" }
lappend ports WLREF VSS
lappend L ".subckt rom_array [join $ports { }]"

# data rows
for {set r 0} {$r < $NROWS} {incr r} {
    lappend L ""
    set ws {}
    for {set s 0} {$s < 4} {incr s} { lappend ws [lindex $words [expr {4 * $r + $s}]] }
    lappend L "* row $r: words [expr {4*$r}]..[expr {4*$r+3}] = [join $ws { }]"
    for {set c 0} {$c < $NCOLS} {incr c} {
        if {[stored $words $r $c] eq "0"} {
            lappend L "Xr${r}c${c} BL$c WL$r VSS rom_cell"
        } else {
            lappend L "Xr${r}c${c} BL$c WL$r VSS rom_cell_nc"
        }
    }
    lappend L "Xr${r}e VSS WL$r VSS rom_cell_nc"
}

# reference row
lappend L ""
lappend L "* reference row: (b+s) mod 2"
for {set c 0} {$c < $NCOLS} {incr c} {
    if {[ref_stored $c] == 0} {
        lappend L "Xrefc${c} BL$c WLREF VSS rom_cell"
    } else {
        lappend L "Xrefc${c} BL$c WLREF VSS rom_cell_nc"
    }
}
lappend L "Xrefe VSS WLREF VSS rom_cell_nc"

# dummy drains
lappend L ""
lappend L "* dummy drains at each column's foot: contacted, gate at VSS"
for {set c 0} {$c < $NCOLS} {incr c} {
    set zeros [expr {[ref_stored $c] == 0 ? 1 : 0}]
    for {set r 0} {$r < $NROWS} {incr r} {
        if {[stored $words $r $c] eq "0"} { incr zeros }
    }
    set ndum [expr {$NDRAINS - $zeros}]
    lappend L "* column $c: stored 0s $zeros, dummies $ndum"
    for {set k 0} {$k < $ndum} {incr k} {
        lappend L "Xd${c}_$k BL$c VSS VSS rom_cell"
    }
}

# wire estimates
set blum [expr {$NDRAINS * $pitch_bl_um}]
set blf [format %.2f [expr {$blum * $met1_fF_um}]]
set wlum [expr {$NCOLS * $pitch_wl_um}]
set wlf [format %.2f [expr {$wlum * ($met1_fF_um + $poly_fF_um)}]]
lappend L ""
lappend L "* wire estimates"
for {set c 0} {$c < $NCOLS} {incr c} {
    lappend L "Cw_BL$c BL$c VSS ${blf}f  \$ wire estimate: $blum um of met1 at $met1_fF_um fF/um"
}
set wls {}
for {set r 0} {$r < $NROWS} {incr r} { lappend wls "WL$r" }
lappend wls WLREF
foreach w $wls {
    lappend L "Cw_$w $w VSS ${wlf}f  \$ wire estimate: $wlum um of met1 at $met1_fF_um fF/um + $wlum um of poly at $poly_fF_um fF/um"
}
lappend L ".ends rom_array"

if {[catch {
    set fh [open $outfile w]
    puts $fh [join $L "\n"]
    close $fh
} err]} { fail "$outfile: cannot write: $err" }

if {$expfile ne ""} {
    if {[catch {
        set fh [open $expfile w]
        for {set w 0} {$w < $NWORDS} {incr w} { puts $fh "$w [lindex $words $w]" }
        close $fh
    } err]} { fail "$expfile: cannot write: $err" }
}
