# Opwor column block

foreach name {PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "block: $name is not set"
    exit 1
  }
}

set kit $::env(PDK_ROOT)/ihp-sg13g2
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set out build/block
set design opwor_column_block

# The slice frame comes from the template, through the file that python -m opwor.block writes.
if {![file isfile $out/frame.tcl]} {
  puts stderr "block: $out/frame.tcl is missing; run the block through python -m opwor.block"
  exit 1
}
source $out/frame.tcl

# floorplan, in um and sites
set rows 6
set sites 10
set tap_step 3
set core_x 4.80
set core_y 6.72
set margin_top 2.52
set margin_right 4.80
set trunk_first 1.26
set trunk_pitch 0.84
set trunk_width 0.42

# read the kit and the library
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef lef/opwor_sites.lef
foreach lef [lsort [glob lef/opwor_*.lef]] {
  if {[file tail $lef] ne "opwor_sites.lef"} {
    read_lef $lef
  }
}
read_liberty lib/opwor_typ_1p20V_25C.lib

# Timing-driven placement sizes virtual buffers, and the library has none yet, so the kit's
# buffers are read for that estimate only and kept out of the netlist.
read_lef $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
read_liberty $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog blocks/column_block.v
link_design $design
read_sdc blocks/column_block.sdc

set db [ord::get_db]
set tech [$db getTech]
set block [ord::get_db_block]
set dbu [$tech getDbUnitsPerMicron]
proc dbu {value} {
  return [expr {round($value * $::dbu)}]
}

# make rows and tracks
set core_w [expr {$sites * $slice_width}]
set core_h [expr {$rows * $slice_height}]
set die_w [expr {$core_x + $core_w + $margin_right}]
set die_h [expr {$core_y + $core_h + $margin_top}]
$block setDieArea [odb::Rect die 0 0 [dbu $die_w] [dbu $die_h]]
$block setCoreArea [odb::Rect core [dbu $core_x] [dbu $core_y] [dbu [expr {$core_x + $core_w}]] [dbu [expr {$core_y + $core_h}]]]
proc find_site {name} {
  foreach lib [$::db getLibs] {
    set found [$lib findSite $name]
    if {$found ne "NULL" && $found ne ""} {
      return $found
    }
  }
  puts stderr "block: no LEF defines the site $name"
  exit 1
}
set site [find_site opwor_slice]
set site2 [find_site opwor_slice2]
if {$rows % 2} {
  puts stderr "block: $rows rows leave the top row without a second row for a double-height slice"
  exit 1
}
for {set row 0} {$row < $rows} {incr row} {
  set orient [expr {$row % 2 ? "MX" : "R0"}]
  odb::dbRow_create $block "row_$row" $site [dbu $core_x] [dbu [expr {$core_y + $row * $slice_height}]] \
    $orient HORIZONTAL $sites [dbu $slice_width]
}
make_tracks

# place the tap columns, which must end every row
if {($sites - 1) % $tap_step != 0} {
  puts stderr "block: taps every $tap_step sites do not end a row of $sites sites"
  exit 1
}
set tap_master [$db findMaster opwor_tap_1]
set row_index 0
foreach row [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} [$block getRows]] {
  set origin [$row getOrigin]
  for {set site 0} {$site < $sites} {incr site $tap_step} {
    set inst [odb::dbInst_create $block $tap_master "tap_${row_index}_${site}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {[lindex $origin 0] + $site * [dbu $slice_width]}] [lindex $origin 1]
    $inst setPlacementStatus FIRM
  }
  incr row_index
}

# connect supplies and buses
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
foreach bus $buses {
  add_global_connection -net $bus -pin_pattern "^${bus}\$"
}
global_connect
foreach bus $buses {
  [$block findNet $bus] setSpecial
}

# draw the supply grid
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
lassign [dict get $spines VDD] vdd_left vdd_right
lassign [dict get $spines VSS] vss_left vss_right
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width [expr {$vdd_right - $vdd_left}] -spacing [expr {$vss_left - $vdd_right}] \
  -pitch [expr {$tap_step * $slice_width}] -offset [expr {($vdd_left + $vdd_right) / 2}] -starts_with POWER
add_pdn_stripe -grid core -layer Metal5 -width 1.26 -spacing 0.84 -pitch [expr {2 * $slice_height}] \
  -offset 2.52 -starts_with POWER -extend_to_boundary
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen -skip_trim

# via definitions, in um about the via's centre
proc make_via {name layers} {
  set via [odb::dbVia_create $::block $name]
  foreach {layer box} $layers {
    lassign $box x1 y1 x2 y2
    odb::dbBox_create $via [$::tech findLayer $layer] [dbu $x1] [dbu $y1] [dbu $x2] [dbu $y2]
  }
  return $via
}
set bus_via2 [make_via bus_via2 {
  Metal2 {-0.100 -0.145 0.100 0.145}
  Via2 {-0.095 -0.095 0.095 0.095}
  Metal3 {-0.130 -0.280 0.130 0.280}
}]
set bus_via3 [make_via bus_via3 {
  Metal3 {-0.130 -0.280 0.130 0.280}
  Via3 {-0.095 -0.095 0.095 0.095}
  Metal4 {-0.100 -0.145 0.100 0.145}
}]
set bus_via4 [make_via bus_via4 {
  Metal4 {-0.100 -0.145 0.100 0.145}
  Via4 {-0.095 -0.095 0.095 0.095}
  Metal5 {-0.145 -0.210 0.145 0.210}
}]
set half [expr {($vdd_right - $vdd_left) / 2}]
set spine_via3 [make_via spine_via3 [list \
  Metal3 [list -$half -$half $half $half] \
  Via3 {-0.335 -0.335 -0.145 -0.145} \
  Via3 {0.145 -0.335 0.335 -0.145} \
  Via3 {-0.335 0.145 -0.145 0.335} \
  Via3 {0.145 0.145 0.335 0.335} \
  Metal4 [list -$half -$half $half $half]]]

# drop the supply straps onto the tap spines, one via in every row
set spine_swires [dict create]
foreach net {VDD VSS} {
  dict set spine_swires $net [odb::dbSWire_create [$block findNet $net] ROUTED]
}
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ne "opwor_tap_1"} {
    continue
  }
  set box [$inst getBBox]
  set y [expr {([$box yMin] + [$box yMax]) / 2}]
  dict for {net edges} $spines {
    set centre [expr {([lindex $edges 0] + [lindex $edges 1]) / 2}]
    odb::dbSBox_create [dict get $spine_swires $net] $spine_via3 [expr {[$box xMin] + [dbu $centre]}] $y STRIPE
  }
}

# Rows of the double-height site overlap each pair of rows from an R0 row up, where a double-height slice
# finds VSS, VDD and VSS. They are made only now, because pdngen draws a followpin on every row edge.
for {set row 0} {$row + 1 < $rows} {incr row 2} {
  odb::dbRow_create $block "double_$row" $site2 [dbu $core_x] [dbu [expr {$core_y + $row * $slice_height}]] \
    R0 HORIZONTAL $sites [dbu $slice_width]
}

# place the block pins
set trunk_y {}
set index 0
foreach bus $buses {
  set y [expr {$trunk_first + $index * $trunk_pitch}]
  lappend trunk_y $y
  place_pin -pin_name $bus -layer Metal5 -location [list $trunk_width $y] -pin_size [list [expr {2 * $trunk_width}] $trunk_width]
  incr index
}
place_pins -hor_layers Metal3 -ver_layers Metal4 -min_distance 1 -min_distance_in_tracks -exclude top:* -exclude bottom:*

# place the cells
source $platform/setRC.tcl
global_placement -timing_driven -keep_resize_below_overflow 0 -density 0.75
detailed_placement
check_placement -verbose

# draw the bus grid: a strap over every bus track of every slice column, a via stack in every slice
set columns [dict create]
foreach inst [$block getInsts] {
  set box [$inst getBBox]
  dict lappend columns [$box xMin] [expr {([$box yMin] + [$box yMax]) / 2}]
}
set top [dbu [expr {$core_y + $core_h}]]
set trunk_end 0
set half_trunk [dbu [expr {$trunk_width / 2}]]
foreach bus $buses x $bus_x width $bus_width y $trunk_y {
  set swire [odb::dbSWire_create [$block findNet $bus] ROUTED]
  set half_strap [dbu [expr {$width / 2}]]
  foreach column [lsort -integer [dict keys $columns]] {
    set strap_x [expr {$column + [dbu $x]}]
    set bottom [expr {[dbu $y] - $half_trunk}]
    odb::dbSBox_create $swire [$tech findLayer Metal4] [expr {$strap_x - $half_strap}] $bottom \
      [expr {$strap_x + $half_strap}] $top STRIPE
    odb::dbSBox_create $swire $bus_via4 $strap_x [dbu $y] STRIPE
    foreach middle [dict get $columns $column] {
      odb::dbSBox_create $swire $bus_via2 $strap_x $middle STRIPE
      odb::dbSBox_create $swire $bus_via3 $strap_x $middle STRIPE
    }
    set trunk_end [expr {max($trunk_end, $strap_x + [dbu 0.145])}]
  }
  odb::dbSBox_create $swire [$tech findLayer Metal5] 0 [expr {[dbu $y] - $half_trunk}] \
    $trunk_end [expr {[dbu $y] + $half_trunk}] STRIPE
}

# route the other nets
set_routing_layers -signal Metal2-Metal5
global_route
# One thread keeps the routing the same on every machine, and the block routes in seconds.
set_thread_count 1
detailed_route -output_drc $out/route_drc.rpt
if {[file size $out/route_drc.rpt] > 0} {
  puts stderr "block: the detailed router left violations, see $out/route_drc.rpt"
  exit 1
}

# write the block
write_def $out/$design.def
write_db $out/$design.odb

# report the block's size
set taps 0
set slices 0
foreach inst [$block getInsts] {
  incr slices
  if {[[$inst getMaster] getName] eq "opwor_tap_1"} {
    incr taps
  }
}
set die [$block getDieArea]
puts [format "block: %s, die %.2f um by %.2f um (%.1f um2), %d rows of %d sites, %d slices of which %d taps" \
  $design [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}] \
  [expr {[$die dx] * [$die dy] / double($dbu) / $dbu}] $rows $sites $slices $taps]
