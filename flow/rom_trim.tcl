proc fail {message} {
  puts stderr "rom_trim.tcl: $message"
  exit 1
}

# a figure from a log line "name = number"
proc figure {file name} {
  if {![file exists $file]} { fail "no $file" }
  set f [open $file]
  set text [read $f]
  close $f
  if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]
      || abs($value) > 1e6} {
    fail "no number for $name in $file"
  }
  return $value
}

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
foreach var {FLOW_HOME PDK_ROOT} {
  if {![info exists ::env($var)] || ![file isdirectory $::env($var)]} { fail "$var is not set to a folder" }
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
  set out [file normalize $::env(SIGNOFF_DIR)]
} else {
  set out [file normalize build/flow]
}
set work $out/orfs
set run $work/results/sky130hd/rom_trim/base
set openroad [file normalize $::env(FLOW_HOME)/../tools/install/OpenROAD/bin/openroad]
file delete -force $work $out/sta
file mkdir $work $out/sta

# stock flow to detailed routing, two cores, run from its work folder
# The flow's own 'make lvs' fails as installed, so it is neither run nor needed here.
set ::env(PYTHONDONTWRITEBYTECODE) 1
cd $work
if {[catch {exec make --file=$::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
              WORK_HOME=$work NUM_CORES=2 route < /dev/null >& $out/flow.log}]} {
  fail "the flow stopped, see $out/flow.log"
}
cd $root
set reports $work/reports/sky130hd/rom_trim/base
foreach file [list $run/5_route.odb $reports/5_route_drc.rpt $work/logs/sky130hd/rom_trim/base/5_2_route.json] {
  if {![file exists $file]} { fail "the flow wrote no $file" }
}

# routing violations left by the detailed router, as counted and as listed
set f [open $work/logs/sky130hd/rom_trim/base/5_2_route.json]
set metrics [read $f]
close $f
if {![regexp {"detailedroute__route__drc_errors": (\d+)} $metrics -> drc]} {
  fail "no count of routing violations in 5_2_route.json"
}
set f [open $reports/5_route_drc.rpt]
set listed [regexp -all -line {^\s*violation type:} [read $f]]
close $f
if {$listed != $drc} { fail "5_route_drc.rpt lists $listed routing violations, the router counted $drc" }

# each corner in a session of its own, on the routed layout with its extracted wires; the SDC
# finds the macro pins' file beside itself through ROM_TRIM_SDC, as in the flow
set ::env(ROM_TRIM_SDC) $root/flow/rom_trim.sdc
set session {
  read_liberty @lib@
  read_db @odb@
  set ::clock_tree_built 1
  read_sdc @sdc@
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file @rcx@
  write_spef @dir@/rom_trim.spef
  read_spef @dir@/rom_trim.spef
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 3 > @dir@/setup.rpt
  report_checks -path_delay min -format full_clock_expanded -digits 3 > @dir@/hold.rpt
  puts "antenna_violations = [check_antennas -report_file @dir@/antenna.rpt]"
  puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
  puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
}
set libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
foreach {corner lib} {slow ss_n40C_1v60 fast ff_n40C_1v95} {
  set dir $out/sta/$corner
  file mkdir $dir
  set f [open $dir/session.tcl w]
  puts $f [string map [list @lib@ $libs/sky130_fd_sc_hd__$lib.lib @odb@ $run/5_route.odb \
                         @sdc@ $root/flow/rom_trim.sdc @rcx@ $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules \
                         @dir@ $dir] $session]
  close $f
  cd $dir
  if {[catch {exec $openroad -no_init -no_splash -threads 1 -exit session.tcl < /dev/null >& session.log}]} {
    fail "the $corner timing session stopped, see $dir/session.log"
  }
  cd $root
  set f [open $dir/session.log]
  set log [read $f]
  close $f
  # check_setup, the SDC and the extraction must pass without a warning
  if {[regexp -line -nocase {^\[?(warning|error).*$} $log line]} { fail "$corner: $line" }
  set antenna($corner) [figure $dir/session.log antenna_violations]
  set setup($corner) [figure $dir/session.log setup_slack_ns]
  set hold($corner) [figure $dir/session.log hold_slack_ns]
  puts stderr "$corner: setup $setup($corner) ns, hold $hold($corner) ns"
}

puts "route_violations = [expr {$drc + $antenna(slow)}]"
puts "setup_slack_ns = [expr {min($setup(slow), $setup(fast))}]"
puts "hold_slack_ns = [expr {min($hold(slow), $hold(fast))}]"
