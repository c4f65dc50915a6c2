# expected data, one "WORD BITS" line a word, bits 3..0; a bad or missing word raises an error
proc read_expected {path} {
    if {[catch {open $path r} f]} { error "cannot read expected data $path" }
    set n 0
    set words {}
    while {[gets $f line] >= 0} {
        incr n
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]] \
                || ![regexp {^[01]{4}$} [lindex $line 1]]} {
            close $f
            error "$path line $n: expected 'WORD BITS', got '$line'"
        }
        dict set words [lindex $line 0] [lindex $line 1]
    }
    close $f
    for {set w 0} {$w < 64} {incr w} {
        if {![dict exists $words $w]} { error "$path: word $w missing" }
    }
    return $words
}

# reference row: cell (b, s) stores (b + s) mod 2
proc ref_word {s} {
    set bits ""
    foreach b {3 2 1 0} { append bits [expr {($b + $s) % 2}] }
    return $bits
}
