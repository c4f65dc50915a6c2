proc fail {msg} { error "model_post: $msg" }

# the one "name = number" line of a log
proc figure {file name} {
    if {![file readable $file]} { fail "no $file" }
    set f [open $file]
    set text [read $f]
    close $f
    set hits [regexp -all -inline -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} { fail "[file tail $file]: [expr {[llength $hits] / 2}] lines of $name, one expected" }
    set v [lindex $hits 1]
    if {![string is double -strict $v]} { fail "[file tail $file]: $name = $v is not a number" }
    return $v
}

# the model's parameter file, from the block benches' logs in dir
proc params {dir corner vdd} {
    if {![string is double -strict $vdd] || $vdd <= 0} { fail "supply '$vdd' is not a voltage" }
    set L [list "# written by benches/model_post.tcl at $corner from the logs of model_column, model_replica,\
        model_path, model_sa and sa_offset" "vdd $vdd"]
    foreach {deck names} {
        model_column {v_ref_drop i_cell i_leak c_line}
        model_replica {c_rbl v_trip}
        model_path {t_clk_start t_start_rl t_start_wl t_trip_fall t_trip_sae}
        model_sa {t_sa_rise t_sa_fall}
    } {
        foreach k $names { lappend L "$k [figure [file join $dir $deck.log] $k]" }
    }
    # wordline edges: the path bench's stored 0 at SAE is RL less SL = i_cell (window - t_wl_edge)
    # / c_line - v_ref_drop, so t_wl_edge holds the time the line loses on the wordline's edges
    # and what the lines see from the SA as SAE rises
    set col [file join $dir model_column.log]
    set path [file join $dir model_path.log]
    set slope [expr {[figure $col i_cell] / [figure $col c_line]}]
    if {$slope <= 0} { fail "i_cell over c_line is not positive" }
    set t_wl_edge [expr {[figure $path t_path_window] \
        - ([figure $col v_ref_drop] + [figure $path signal0_at_sae]) / $slope}]
    if {$t_wl_edge < 0} { fail "t_wl_edge = $t_wl_edge: the path bench's stored 0 fell faster than its cell" }
    lappend L "t_wl_edge [format %.6g $t_wl_edge]"
    # replica current: the mean over a read's discharge at each code, i_rep = c_rbl v_trip / window
    # The replica bench gives each code's window; the path bench, with the macro's own loads on
    # DONE, PRE_N and SAE, gives code 3's, and the difference is the same at every code.
    set rep [file join $dir model_replica.log]
    set c_rbl [figure $rep c_rbl]
    set v_trip [figure $rep v_trip]
    set shift [expr {[figure [file join $dir model_path.log] t_path_replica] - [figure $rep t_replica_c3]}]
    for {set c 0} {$c < 8} {incr c} {
        set window [expr {[figure $rep t_replica_c$c] + $shift}]
        if {$window <= 0} { fail "replica window at code $c is not positive" }
        lappend L "i_rep$c [format %.6g [expr {$c_rbl * $v_trip / $window}]]"
    }
    lappend L "sa_offset [expr {[figure [file join $dir sa_offset.log] offset_mv] / 1000.0}]"
    return [join $L \n]\n
}

# the model's read against the macro's at the model's code
proc compare {dir} {
    set tb [file join $dir model_read_tb.log]
    set rd [file join $dir model_read.log]
    set col [file join $dir model_column.log]
    set model [figure $tb access_ns]
    set macro [figure $rd access_ns]
    set errors [figure $rd read_errors]
    if {$errors != 0} { fail "the macro misread $errors of its reads" }
    if {$macro <= 0 || $model <= 0} { fail "an access time is not positive (model $model, macro $macro)" }
    set c_line [figure $col c_line]
    if {$c_line <= 0} { fail "c_line = $c_line is not positive" }
    set path [file join $dir model_path.log]
    set sa [file join $dir model_sa.log]
    set sa_dout [expr {max([figure $sa t_sa_rise], [figure $sa t_sa_fall])}]
    # landing: the macro's eight reference reads at the model's first pass and at the code below
    set code [figure $tb trim_code]
    if {[figure $tb trim_fail] != 0} { fail "the model's search ended in trim_fail" }
    set land [file join $dir model_landing.log]
    set hi_pass [expr {[figure $land ref_errors_hi] == 0}]
    set lo_pass [expr {$code >= 2 && [figure $land ref_errors_lo] == 0}]
    if {!$hi_pass} {
        set macro_code [expr {$code + 1}]
    } elseif {$lo_pass} {
        set macro_code [expr {$code - 1}]
    } else {
        set macro_code $code
    }
    dict create trim_code $code trim_fail [figure $tb trim_fail] \
        macro_landing_code $macro_code landing_diff [expr {$macro_code - $code}] \
        access_ns $model macro_access_ns $macro \
        access_err_pct [expr {100.0 * abs($model - $macro) / $macro}] \
        swing0_mv [figure $tb swing0_mv] signal_mv [figure $tb signal_mv] \
        line_slope_mv_ps [expr {[figure $col i_cell] / $c_line * 1e-9}] \
        clk_to_start_ps [expr {[figure $path t_clk_start] * 1e12}] \
        start_to_wl_ps [expr {[figure $path t_start_wl] * 1e12}] \
        sa_to_dout_ps [expr {$sa_dout * 1e12}]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model_post.tcl"} {
    lassign $::argv what dir corner vdd
    if {[catch {
        switch -- $what {
            figure { puts [figure $dir $corner] }
            params { puts -nonewline [params $dir $corner $vdd] }
            compare {
                dict for {k v} [compare $dir] {
                    if {[string is integer -strict $v]} { puts "$k = $v" } else { puts [format "%s = %.4g" $k $v] }
                }
            }
            default { fail "usage: model_post.tcl figure LOG NAME | params DIR CORNER VDD | compare DIR" }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
