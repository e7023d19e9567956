# Opwor column block timing on parasitics

if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
  puts stderr "timing: FLOW_HOME is not set"
  exit 1
}

set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out build/block
set sdc blocks/column_block.sdc

# let the tests time a copy of the block under other constraints
if {[info exists ::env(OPWOR_BLOCK_DIR)]} {
  set out $::env(OPWOR_BLOCK_DIR)
}
if {[info exists ::env(OPWOR_BLOCK_SDC)]} {
  set sdc $::env(OPWOR_BLOCK_SDC)
}
set design opwor_column_block
set corners {tt lib/opwor_typ_1p20V_25C.lib ss lib/opwor_slow_1p08V_125C.lib}

proc fail {message} {
  puts stderr "timing: $message"
  exit 1
}

# read the routed block and the committed Liberty of each corner
if {![file isfile $out/$design.odb]} {
  fail "$out/$design.odb is missing"
}
read_db $out/$design.odb
define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
  read_liberty -corner $corner $lib
}

# extract the routed wires with the platform's rules, one set for both corners
extract_parasitics -ext_model_file $platform/IHP_rcx_patterns.rules
write_spef $out/$design.spef
foreach corner [dict keys $corners] {
  read_spef -corner $corner $out/$design.spef
}
read_sdc $sdc

# search the hit latch's set and clear arcs too
set sta_preset_clear_arcs_enabled 1

# Pins that a setup, hold, recovery or removal check reads, and the outputs. Each needs a
# clocked path; check_setup only logs what it finds, so the script counts them itself.
proc constrained_ends {} {
  set names {}
  foreach port [all_outputs] {
    lappend names [get_full_name $port]
  }
  foreach inst [get_cells *] {
    set cell [get_lib_cell -of_objects $inst]
    if {$cell eq ""} {
      continue
    }
    foreach arc_set [$cell timing_arc_sets] {
      if {[$arc_set role] in {setup hold recovery removal}} {
        lappend names [get_full_name $inst]/[get_name [$arc_set to]]
      }
    }
  }
  return [lsort -unique $names]
}

proc unconstrained {names} {
  set missing {}
  foreach name $names {
    set pin [expr {[string first / $name] < 0 ? [get_ports $name] : [get_pins $name]}]
    set found 0
    foreach path_end [find_timing_paths -to $pin -path_delay max -group_path_count 1] {
      if {![$path_end is_unconstrained]} {
        set found 1
      }
    }
    if {!$found} {
      lappend missing $name
    }
  }
  return $missing
}

# refuse unconstrained endpoints
set ends [constrained_ends]
set missing [unconstrained $ends]
puts "timing: [llength $ends] endpoints, [llength $missing] unconstrained"
if {[llength $missing] > 0} {
  fail "unconstrained endpoints: [join $missing { }]"
}

# report the worst path from a hit to ANY_N at each corner
foreach corner [dict keys $corners] {
  report_checks -corner $corner -from [get_ports HIT*] -to [get_ports ANY_N] \
    -fields {slew cap input_pins net} -digits 4 > $out/timing_$corner.rpt

  # Searching again frees the path ends of an earlier search, so the report comes first.
  set path_ends [find_timing_paths -from [get_ports HIT*] -to [get_ports ANY_N] \
    -corner $corner -path_delay max -group_path_count 1]
  if {[llength $path_ends] != 1} {
    fail "$corner: no path from a HIT input to ANY_N"
  }
  set path_end [lindex $path_ends 0]

  # write the path's points for the ngspice comparison
  set file [open $out/path_$corner.txt w]
  puts $file "# Worst path from a HIT input to ANY_N, written by flow/timing.tcl"
  puts $file "corner $corner"
  foreach point [get_property $path_end points] {
    set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
    puts $file [format "point %s %s %.4f" [get_full_name [$point pin]] $edge [expr {[$point arrival] * 1e9}]]
  }
  puts $file [format "arrival_ns %.4f" [expr {[$path_end data_arrival_time] * 1e9}]]
  puts $file [format "slack_ns %.4f" [expr {[$path_end slack] * 1e9}]]
  close $file
  puts [format "timing: %s worst hit path %s to ANY_N, %.4f ns" $corner \
    [get_full_name [[lindex [get_property $path_end points] 0] pin]] [expr {[$path_end data_arrival_time] * 1e9}]]
}
