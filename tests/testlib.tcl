set passed 0
set failed 0

# the condition is an expression, evaluated in the caller
proc check {name cond {detail ""}} {
    global passed failed
    if {[uplevel 1 [list expr $cond]]} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts [string trimright "FAIL $name $detail"]
    }
}

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

# a scratch folder of this process under TMPDIR
proc scratch {tag} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] $tag.[pid]]
    file mkdir $d
    return $d
}

# runs dir/t.sp in ngspice and returns the "name = value" lines of its log as a dict
proc run_deck {dir} {
    catch {exec sh -c "cd '$dir' && ngspice -b t.sp > run.log 2>&1"}
    set figs {}
    set f [open [file join $dir run.log]]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    close $f
    return $figs
}

# prints 'N passed, N failed' and exits non-zero on any failure
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
