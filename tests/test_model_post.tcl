#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model_post.tcl]
source [file join $here testlib.tcl]

proc write {dir name text} {
    set f [open [file join $dir $name] w]
    puts -nonewline $f $text
    close $f
}

# logs of one model bench run: the model at 2.2 ns, the macro at 2.0 ns
proc logs {dir {model 2.2} {macro 2.0} {errors 0} {rise 6e-10} {fall 5.5e-10}} {
    file mkdir $dir
    write $dir model_read_tb.log "trim_code = 3\ntrim_fail = 0\naccess_ns = $model\nswing0_mv = 250.0\nsignal_mv = 70.0\n"
    write $dir model_read.log "tck = 1e-9\nread_errors = $errors\naccess_ns = $macro\n"
    write $dir model_column.log "i_cell = 4e-05\ni_leak = 2e-12\nv_ref_drop = 0.18\nc_line = 5e-14\n"
    write $dir model_replica.log "v_trip = 1.1\nc_rbl = 4.8e-14\n[join [lmap c {0 1 2 3 4 5 6 7} {
        format "i_rep%d = %g" $c [expr {4e-4 / pow(1.5, $c)}]}] \n]\n"
    write $dir model_path.log [join [lmap k {t_clk_start t_start_rl t_start_wl t_wl_edge t_trip_fall t_trip_sae} \
        v {4e-10 3e-10 6e-10 1.4e-10 2.3e-10 3.6e-10} { format "%s = %g" $k $v }] \n]\n
    write $dir model_sa.log "t_sa_rise = $rise\nt_sa_fall = $fall\n"
    write $dir sa_offset.log "offset_mv = -1.5\n"
}

set d [scratch test_model_post]

# known answers, model above and below the macro
logs $d/a
set r [compare $d/a]
check "error, model slow" {[near [dict get $r access_err_pct] 10.0 1e-9]} [dict get $r access_err_pct]
check "line slope" {[near [dict get $r line_slope_mv_ps] 0.8 1e-9]} [dict get $r line_slope_mv_ps]
check "code passed on" {[dict get $r trim_code] == 3}
check "clock to START in ps" {[near [dict get $r clk_to_start_ps] 400.0 1e-6]}
check "START to wordline in ps" {[near [dict get $r start_to_wl_ps] 600.0 1e-6]}
check "SA to DOUT, rise the later" {[near [dict get $r sa_to_dout_ps] 600.0 1e-6]}
logs $d/f 2.2 2.0 0 5.5e-10 7e-10
check "SA to DOUT, fall the later" {[near [dict get [compare $d/f] sa_to_dout_ps] 700.0 1e-6]}
logs $d/b 1.8 2.0
set r [compare $d/b]
check "error, model fast" {[near [dict get $r access_err_pct] 10.0 1e-9]} [dict get $r access_err_pct]
logs $d/c 2.0 4.0
check "error is against the macro" {[near [dict get [compare $d/c] access_err_pct] 50.0 1e-9]}

# the parameter file
set p [params $d/a tt 1.8]
check "params: 24 of them" {[llength [regexp -all -inline -line {^[a-z_0-9]+ \S+$} $p]] == 24}
check "params: offset in volts" {[regexp -line {^sa_offset -0.0015$} $p]}
check "params: supply" {[regexp -line {^vdd 1.8$} $p]}
check "params: a supply that is no number fails" {[catch {params $d/a tt x}]}

# missing, garbled, doubled and misread
logs $d/m
write $d/m model_read.log "read_errors = 0\n"
check "no macro access fails" {[catch {compare $d/m}]}
logs $d/g
write $d/g model_read_tb.log "trim_code = 3\ntrim_fail = 0\naccess_ns = 2.x\nswing0_mv = 1\nsignal_mv = 1\n"
check "garbled access fails" {[catch {compare $d/g}]}
logs $d/t
write $d/t model_read.log "read_errors = 0\naccess_ns = 2.0\naccess_ns = 2.1\n"
check "two access lines fail" {[catch {compare $d/t}]}
logs $d/e 2.2 2.0 1
check "a misread fails" {[catch {compare $d/e}]}
logs $d/z 2.2 0
check "no access time fails" {[catch {compare $d/z}]}
logs $d/p
write $d/p model_path.log "t_clk_start = 3e-10\n"
check "a missing block figure fails" {[catch {params $d/p tt 1.8}]}
file delete [file join $d/p sa_offset.log]
check "a missing log fails" {[catch {params $d/p tt 1.8}]}

file delete -force $d
finish
