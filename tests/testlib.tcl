# testlib.tcl: the counters, checks and scratch folder shared by the project's Tcl tests.
# A test sources it, calls check, and ends with `finish`, which prints 'N passed, N failed'
# and exits non-zero on any failure.
set passed 0
set failed 0
# check NAME COND: COND is an expression, evaluated in the caller
proc check {name cond} {
    global passed failed
    if {[uplevel 1 [list expr $cond]]} { incr passed; puts "ok   $name" } else { incr failed; puts "FAIL $name" }
}
# near A B TOL: |A - B| <= TOL
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# a scratch folder of this process under TMPDIR (or /tmp)
proc scratch {tag} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $tag.[pid]]
    file mkdir $d
    return $d
}
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
