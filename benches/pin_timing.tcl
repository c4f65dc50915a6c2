#!/usr/bin/env tclsh
set root [pwd]
source [file join $root benches pin_timing_lib.tcl]

proc fail {message} {
    puts stderr $message
    exit 1
}

foreach var {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($var)] || $::env($var) eq ""} { fail "pin_timing: no $var (run under signoff)" }
}
set dir $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
set vdd $::env(SIGNOFF_VDD)
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kitcells $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set sdc [file join $root flow macro_pins.sdc]

# trim code: the search's landing in the macro bench
set landing {tt 4 ss_cold 3 ff_hot 4 sf 3 fs 4}
if {![dict exists $landing $corner]} { fail "pin_timing: no trim code for corner $corner" }
set trim [dict get $landing $corner]

# ngspice as the kit wants it, one thread a run
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $f
set ::env(SPICE_USERINIT_DIR) $dir

set blocks {}
foreach b {macro regs trimdec predec rowdec array colsel colmux precharge vref refline} {
    lappend blocks [file join $root spice rom_$b.spice]
}
foreach file [concat [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $kitcells] $blocks] {
    if {![file readable $file]} { fail "pin_timing: no $file" }
}
# The latch's race near the edge needs the macro bench's accuracy: at ngspice's trtol of 7 the
# offset where a read turns wrong moved by up to 20 ps from run to run (doc/notes/pin_timing_accuracy.md).
set opts [dict create dir $dir tclk 10e-9 edge 100e-12 vdd $vdd tmax 1n options "method=trap klu trtol=1" \
    includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $kitcells] blocks $blocks]

# The search starts from offsets in proportion to the trim decoder's delay, measured first: at
# tt, ss_cold and ff_hot every setup figure lay between 0.46 and 0.60 of it and every hold
# figure between -0.24 and -0.20. Its first step is 0.07 of it; its resolution and the final
# check's guard are in ps.
set start {setup 0.44 hold -0.28}
set first_step 0.07
set resolution 8
set guard 10

# The clock pin lags its source by about 0.1 ns more than an input pin lags its own, so a
# setup offset at the pins is larger than at the sources and a hold offset smaller. Each test
# takes the difference from its own last run, or else from a test of the same edge and kind.
proc source_offset {name y} {
    global lag tests
    if {![dict exists $lag $name]} {
        regexp {_(rise|fall)_(setup|hold)$} $name edge
        set d [expr {[dict get $tests $name kind] eq "setup" ? 120.0 : -120.0}]
        dict for {other v} $lag {
            if {[string match *$edge $other]} { set d $v }
        }
        return [expr {round($y - $d)}]
    }
    return [expr {round($y - [dict get $lag $name])}]
}
set lag {}

# the source offset of an address test's final check, from its target at the pins
proc final_offset {name} {
    global target
    if {[dict exists $target $name]} { return [source_offset $name [dict get $target $name]] }
    # a test of the cover that is not due: at its group's target
    regexp {_(setup|hold)$} $name -> kind
    dict for {other y} $target {
        if {[string match *_$kind $other]} { return [source_offset $name $y] }
    }
    error "pin_timing: no final offset for $name"
}

if {[catch {
    set words [read_words [file join $root build rom expected.txt]]
    set tests [dict create]
    foreach t [build_tests $words] { dict set tests [dict get $t name] $t }
    lassign [pick_enable_pair $words] wx we
    set cover [address_cover $words]

    # run 0: a read of one word of the enable tests' pair, every TRIM bit flipped and back in two
    # disabled cycles for the trim decoder's delay, and a read of the other word, whose bits all
    # differ, for the access with every input launched on the falling edge
    set disabled [dict create a $we ref 0 cen 1]
    set slots [list [read_slot $words $we $trim warmup] \
                    [dict create role trim state $disabled kind "" changes {} expect "" trim [expr {$trim ^ 7}]] \
                    [dict create role trim state $disabled kind "" changes {} expect "" trim $trim] \
                    [read_slot $words $wx $trim reference]]
    lassign [run_slots $slots $opts run0] verdicts waves
    set decode {}
    set k 0
    foreach slot $slots verdict $verdicts {
        if {![dict get $verdict pass]} {
            error "pin_timing: run 0, slot $k ([dict get $slot role]): [join [dict get $verdict why] ", "]"
        }
        if {[dict get $slot role] eq "trim"} { lappend decode [trim_decode $waves $k [dict get $opts tclk] $vdd] }
        incr k
    }
    if {![dict exists [lindex $verdicts 3] access_ps]} { error "pin_timing: the reference read moved no DOUT bit" }
    set access [dict get [lindex $verdicts 3] access_ps]
    set scale [tcl::mathfunc::max {*}$decode]
    if {$scale < 50 || $scale > 2000} { error "pin_timing: trim decoder delay $scale ps" }

    set y0 {}
    foreach g {setup_a setup_ref setup_cen} { dict set y0 $g [expr {round([dict get $start setup] * $scale)}] }
    foreach g {hold_a hold_ref hold_cen} { dict set y0 $g [expr {round([dict get $start hold] * $scale)}] }
    set search [search_init [dict values $tests] $y0 [expr {round($first_step * $scale)}] $resolution $guard]

    # A run opens with a read of the enable tests' prelude word, so that the tests that expect no
    # read can follow it at once, or else with a disabled cycle.
    set finals {}
    set run 0
    while 1 {
        lassign [search_next $search] triples search
        if {![llength $triples]} break
        incr run
        if {$run > 20} { error "pin_timing: the search did not close in 20 runs" }
        set quiet_due 0
        foreach {name y final} $triples {
            if {![string match a* $name] && [dict get [expected_state [dict get $tests $name]] cen]} { set quiet_due 1 }
        }
        if {$quiet_due} {
            set slots [list [read_slot $words $wx $trim warmup]]
        } else {
            set slots [list [dict create role warmup state $disabled kind "" changes {} expect "" trim $trim]]
        }
        # the tests that expect no read first, then the others; the address tests' final checks
        # go in the cover's slots
        set target {}
        set quiet {}
        set reads {}
        foreach {name y final} $triples {
            if {$final && [string match a* $name]} {
                dict set target $name $y
                dict set finals [dict get $tests $name kind] 1
            } elseif {[dict get [expected_state [dict get $tests $name]] cen]} {
                lappend quiet $name $y $final
            } else {
                lappend reads $name $y $final
            }
        }
        foreach {name y final} [concat $quiet $reads] {
            lappend slots {*}[test_slots $words [dict get $tests $name] [source_offset $name $y] $trim $final \
                [expr {[dict get [lindex $slots end] role] ni {warmup reference test}}]]
        }
        foreach kind {setup hold} {
            if {![dict exists $finals $kind]} continue
            lappend slots {*}[address_final_slots $words $cover $kind final_offset $trim]
        }
        set finals {}
        lassign [run_slots $slots $opts run$run] verdicts waves
        set k 0
        foreach slot $slots verdict $verdicts {
            set role [dict get $slot role]
            if {$role eq "test"} {
                foreach c [dict get $slot changes] {
                    set name [dict get $c test]
                    set y [dict get $verdict offsets $name]
                    dict set lag $name [expr {$y - [dict get $c x]}]
                    set search [search_result $search $name $y [dict get $verdict pass] [dict get $slot final]]
                    puts stderr [format "run %d %-16s %7.1f ps%s: %s" $run $name $y \
                        [expr {[dict get $slot final] ? " (final)" : ""}] \
                        [expr {[dict get $verdict pass] ? "right" : [join [dict get $verdict why] ", "]}]]
                }
            } elseif {![dict get $verdict pass]} {
                error "pin_timing: run $run, slot $k ($role): [join [dict get $verdict why] ", "]"
            }
            incr k
        }
    }

    # figures, each the worst over its tests
    set figures {}
    foreach g {setup_a hold_a setup_ref hold_ref setup_cen hold_cen} {
        lassign [search_figure $search $g] value worst
        dict set figures ${g}_ps $value
        puts stderr "$g: [format %.1f $value] ps ($worst)"
    }
    dict set figures trim_decode_ps $scale
} message]} {
    fail $message
}

foreach {name value} $figures { puts [format "%s = %.1f" $name $value] }
puts [format "access_ps = %.1f" $access]
puts "runs = $run"

# margins to the flow's constraints
if {[catch {
    set limits [read_macro_pins $sdc]
    foreach {g pin} {a m_a ref m_ref cen m_cen_n} {
        puts [format "setup_%s_sdc_margin_ps = %.1f" $g \
            [expr {1000.0 * [dict get $limits $pin max] - [dict get $figures setup_${g}_ps]}]]
        puts [format "hold_%s_sdc_margin_ps = %.1f" $g \
            [expr {-1000.0 * [dict get $limits $pin min] - [dict get $figures hold_${g}_ps]}]]
    }
    puts [format "trim_decode_sdc_margin_ps = %.1f" \
        [expr {1000.0 * [dict get $limits m_trim max] - [dict get $figures trim_decode_ps]}]]
} message]} {
    fail $message
}
