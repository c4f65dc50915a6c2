#!/usr/bin/env tclsh
proc fail {message} {
    puts stderr "macro_pins.tcl: $message"
    exit 1
}

if {[llength $argv] < 2} { fail "usage: tclsh flow/macro_pins.tcl OUT.sdc CORNER_LOG..." }
set out [lindex $argv 0]
set logs [lrange $argv 1 end]

# Each constraint is the worst figure over the corners plus a guard, rounded up to a grid, so
# that a rerun of the bench on a changed netlist stays within it unless a figure moves.
set guard 20
set grid 10
set names {setup_a_ps hold_a_ps setup_ref_ps hold_ref_ps setup_cen_ps hold_cen_ps trim_decode_ps}

# figures of one corner's run, "name = number" a line, each once
proc figures {path} {
    global names
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set found {}
    while {[gets $f line] >= 0} {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} continue
        if {$name ni $names} continue
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$path: $name = $value is not a number"
        }
        if {[dict exists $found $name]} { fail "$path: $name printed twice" }
        dict set found $name $value
    }
    close $f
    foreach name $names {
        if {![dict exists $found $name]} { fail "$path: no $name" }
    }
    return $found
}

set corners {}
set worst {}
foreach log $logs {
    set corner [file tail [file dirname $log]]
    lappend corners $corner
    dict for {name value} [figures $log] {
        dict lappend table $name $value
        if {![dict exists $worst $name] || $value > [dict get $worst $name]} { dict set worst $name $value }
    }
}

# a requirement in ns from a figure in ps
proc bound {ps} {
    global guard grid
    expr {ceil(($ps + $guard) / double($grid)) * $grid / 1000.0}
}
proc ns {v} { format %.3f [expr {$v == 0 ? 0.0 : $v}] }

set f [open $out w]
puts $f "# written by flow/macro_pins.tcl from benches/pin_timing.tcl at [join $corners {, }] (make macro-pins)"
puts $f "# figures in ps at [join $corners {, }]; each bound is the worst plus $guard ps, rounded up to $grid ps"
foreach name $names {
    puts $f "# $name [join [dict get $table $name] { }]"
}
puts $f ""
puts $f "# setup (-max) and minus hold (-min) at the macro's latches"
foreach {pin g} {{m_a[*]} a m_cen_n cen m_ref ref} {
    set ports [expr {[string match {*\[*} $pin] ? "{$pin}" : $pin}]
    puts $f "set_output_delay -clock clk -max [ns [bound [dict get $worst setup_${g}_ps]]] \[get_ports $ports\]"
    puts $f "set_output_delay -clock clk -min [ns [expr {-[bound [dict get $worst hold_${g}_ps]]}]] \[get_ports $ports\]"
}
puts $f ""
puts $f "# TRIM settles through the trim decoder before the rising edge"
puts $f "set_output_delay -clock clk -max [ns [bound [dict get $worst trim_decode_ps]]] \[get_ports {m_trim\[*\]}\]"
close $f
