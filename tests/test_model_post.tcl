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
# the replica bench's windows are 100 ps * 1.5^c, the path bench's code 3 is 50 ps shorter
proc logs {dir {model 2.2} {macro 2.0} {errors 0} {rise 6e-10} {fall 5.5e-10}
           {code 3} {lo_errors 2} {hi_errors 0} {trim_fail 0} {signal0 0.05}} {
    file mkdir $dir
    write $dir model_read_tb.log "trim_code = $code\ntrim_fail = $trim_fail\naccess_ns = $model\nswing0_mv = 250.0\nsignal_mv = 70.0\n"
    write $dir model_read.log "tck = 1e-9\nread_errors = $errors\naccess_ns = $macro\n"
    write $dir model_landing.log "ref_errors_lo = $lo_errors\nref_errors_hi = $hi_errors\n"
    write $dir model_column.log "i_cell = 4e-05\ni_leak = 2e-12\nv_ref_drop = 0.18\nc_line = 5e-14\n"
    write $dir model_replica.log "v_trip = 1.1\nc_rbl = 4.8e-14\n[join [lmap c {0 1 2 3 4 5 6 7} {
        format "t_replica_c%d = %g" $c [expr {1e-10 * pow(1.5, $c)}]}] \n]\n"
    write $dir model_path.log [join [lmap k {t_clk_start t_start_rl t_start_wl t_trip_fall t_trip_sae t_path_replica
                                             t_path_window signal0_at_sae} \
        v [list 4e-10 3e-10 6e-10 2.3e-10 3.6e-10 2.875e-10 5e-10 $signal0] { format "%s = %g" $k $v }] \n]\n
    write $dir model_sa.log "t_sa_rise = $rise\nt_sa_fall = $fall\n"
    write $dir sa_offset.log "offset_mv = -1.5\n"
}

# a parameter's value in a parameter file
proc param {text name} {
    if {![regexp -line "^$name (\\S+)\$" $text -> v]} { return "" }
    return $v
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

# landing: first pass at the model's code less one, and not below it
check "landing: same code" {[dict get $r landing_diff] == 0 && [dict get $r macro_landing_code] == 3}
logs $d/h 2.2 2.0 0 6e-10 5.5e-10 3 2 1
set r [compare $d/h]
check "landing: the macro misses the model's first pass" {[dict get $r landing_diff] == 1}
logs $d/l 2.2 2.0 0 6e-10 5.5e-10 3 0 0
set r [compare $d/l]
check "landing: the macro passes the code below" {[dict get $r landing_diff] == -1}
logs $d/o 2.2 2.0 0 6e-10 5.5e-10 1 0 0
check "landing: at code 1 the code below is no code" {[dict get [compare $d/o] landing_diff] == 0}
logs $d/n 2.2 2.0 0 6e-10 5.5e-10 3 2 0 1
check "landing: a search that ends in trim_fail fails" {[catch {compare $d/n}]}
logs $d/k
file delete [file join $d/k model_landing.log]
check "landing: no reference reads fail" {[catch {compare $d/k}]}

# the parameter file
set p [params $d/a tt 1.8]
check "params: 24 of them" {[llength [regexp -all -inline -line {^[a-z_0-9]+ \S+$} $p]] == 24}
check "params: replica current at code 3 from the path bench's window" \
    {[near [param $p i_rep3] [expr {4.8e-14 * 1.1 / 2.875e-10}] 1e-9]} [param $p i_rep3]
check "params: the path bench's shift at code 0" \
    {[near [param $p i_rep0] [expr {4.8e-14 * 1.1 / (1e-10 - 50e-12)}] 1e-9]} [param $p i_rep0]
check "params: a longer window, a smaller current" {[param $p i_rep5] < [param $p i_rep4]}
check "params: edge loss from the stored 0's signal" \
    {[near [param $p t_wl_edge] [expr {5e-10 - 0.23 / 8e8}] 1e-15]} [param $p t_wl_edge]
logs $d/w 2.2 2.0 0 6e-10 5.5e-10 3 2 0 0 0.15
check "params: a larger signal, a smaller edge loss" \
    {[near [param [params $d/w tt 1.8] t_wl_edge] [expr {5e-10 - 0.33 / 8e8}] 1e-15]}
logs $d/v 2.2 2.0 0 6e-10 5.5e-10 3 2 0 0 0.3
check "params: a signal beyond the cell's current fails" {[catch {params $d/v tt 1.8}]}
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
logs $d/r
write $d/r model_replica.log "v_trip = 1.1\nc_rbl = 4.8e-14\nt_replica_c0 = 1e-10\n"
check "a missing replica window fails" {[catch {params $d/r tt 1.8}]}
logs $d/s
write $d/s model_replica.log "v_trip = 1.1\nc_rbl = 4.8e-14\n[join [lmap c {0 1 2 3 4 5 6 7} {
    format "t_replica_c%d = %g" $c [expr {$c == 0 ? 1e-11 : 1e-10 * pow(1.5, $c)}]}] \n]\n"
check "a window shifted below zero fails" {[catch {params $d/s tt 1.8}]}
logs $d/p
write $d/p model_path.log "t_clk_start = 3e-10\n"
check "a missing block figure fails" {[catch {params $d/p tt 1.8}]}
file delete [file join $d/p sa_offset.log]
check "a missing log fails" {[catch {params $d/p tt 1.8}]}

file delete -force $d
finish
