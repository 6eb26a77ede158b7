# SETTINGS
foreach name {BLOCK_ROOT BLOCK_NETLIST BLOCK_TOP BLOCK_OUT FLOW_HOME} {
  if {![info exists ::env($name)]} {
    error "setup: $name is not set"
  }
}
set root $::env(BLOCK_ROOT)
set netlist $::env(BLOCK_NETLIST)
set top $::env(BLOCK_TOP)
set out $::env(BLOCK_OUT)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

set utilisation 0.50
set site_width 0.48
set row_height 5.04
set margin_x 2.88
set margin_y 5.04
set tap_distance 20
set strap_width 0.20
set bay_cells {ulm_fill1 ulm_fill2 ulm_fill4}
set strap_sites {0 5}
set signal_layers Metal1-Metal5
set route_iterations 64
set fillers {ulm_fill4 ulm_fill2 ulm_fill1}
set physical_only [concat ulm_tap $fillers]

proc step {name} {
  puts "STEP $name"
}

proc um {dbu} {
  return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}]
}

proc count_masters {} {
  set counts [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict incr counts [[$inst getMaster] getName]
  }
  return $counts
}

# READ
step read
set lef_files [list $platform/lef/sg13g2_tech.lef $root/lef/ulm_site.lef]
foreach path [lsort [glob -nocomplain $root/lef/ulm_*.lef]] {
  if {$path ni $lef_files} {
    lappend lef_files $path
  }
}
foreach path [concat $lef_files [list $root/lib/ulm_tt_1p20V_25C.lib $netlist]] {
  if {![file readable $path]} {
    error "read: $path is missing"
  }
}
foreach path $lef_files {
  read_lef $path
}
read_liberty $root/lib/ulm_tt_1p20V_25C.lib
read_verilog $netlist
link_design $top

set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  if {![string match ulm_* $master]} {
    error "read: [$inst getName] is a $master, and only ulm cells may be placed"
  }
}

# FLOORPLAN
step floorplan
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set rows [expr {max(1, round(sqrt($cell_area / $utilisation) / $row_height))}]
set sites [expr {int(ceil($cell_area / $utilisation / $rows / $row_height / $site_width))}]
set core_width [expr {$sites * $site_width}]
set core_height [expr {$rows * $row_height}]
set die_width [expr {$core_width + 2 * $margin_x}]
set die_height [expr {$core_height + 2 * $margin_y}]
# The core starts a whole row above the die edge, because initialize_floorplan
# snaps the core origin to the row height, and on the 0.48 um grid in x.
initialize_floorplan -site ulm_site \
  -die_area [list 0 0 $die_width $die_height] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# TRACKS
# Pin landings of our cells lie at x = 0.24 + 0.48 k, so Metal2 is offset by
# half a pitch from the platform's tracks. Upper layers follow the platform.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
set upper 0
set tracks [open $platform/make_tracks.tcl]
foreach line [split [read $tracks] \n] {
  if {[regexp {^\s*make_tracks\s+(\S+)} $line -> layer] && $layer ni {Metal1 Metal2}} {
    eval $line
    incr upper
  }
}
close $tracks
if {$upper == 0} {
  error "floorplan: no upper-layer tracks in $platform/make_tracks.tcl"
}

# TAPS
# Every cell ties its own wells, so the taps serve only the tap rule. The
# distance is the kit's 20 um latch-up limit. tapcell fills every second row
# only in a core narrower than about twice that, so a row it leaves empty gets
# one tap at its start.
step taps
tapcell -tapcell_master ulm_tap -distance $tap_distance
set tap_master [[ord::get_db] findMaster ulm_tap]
foreach row [$block getRows] {
  set row_box [$row getBBox]
  set tapped 0
  foreach inst [$block getInsts] {
    if {[$inst getMaster] eq $tap_master && [[$inst getBBox] yMin] == [$row_box yMin]} {
      set tapped 1
    }
  }
  if {!$tapped} {
    set inst [odb::dbInst_create $block $tap_master "TAP_[$row getName]_start"]
    $inst setOrient [$row getOrient]
    $inst setLocation [$row_box xMin] [$row_box yMin]
    $inst setPlacementStatus LOCKED
  }
}

# STRAP BAY
# Cells with Metal2 inside would short to a strap, so the straps run over a
# bay of fill cells fixed in every row, the one place where each fill width is
# used on purpose. The bay takes the free columns nearest the core centre.
step bay
set core [$block getCoreArea]
set site_dbu [$block micronsToDbu $site_width]
set core_sites [expr {[$core dx] / $site_dbu}]
set taken {}
foreach inst [$block getInsts] {
  if {[$inst isPlaced]} {
    set box [$inst getBBox]
    for {set site [expr {([$box xMin] - [$core xMin]) / $site_dbu}]} \
        {$site < ([$box xMax] - [$core xMin]) / $site_dbu} {incr site} {
      lappend taken $site
    }
  }
}
set bay_sites 0
foreach master $bay_cells {
  incr bay_sites [expr {[[[ord::get_db] findMaster $master] getWidth] / $site_dbu}]
}
set bay -1
set middle [expr {($core_sites - $bay_sites) / 2}]
for {set distance 0} {$distance <= $middle && $bay < 0} {incr distance} {
  foreach start [list [expr {$middle - $distance}] [expr {$middle + $distance}]] {
    set free [expr {$start >= 0 && $start + $bay_sites <= $core_sites}]
    for {set site $start} {$free && $site < $start + $bay_sites} {incr site} {
      if {$site in $taken} {
        set free 0
      }
    }
    if {$free} {
      set bay $start
      break
    }
  }
}
if {$bay < 0} {
  error "bay: no $bay_sites free columns for the strap bay"
}

foreach row [$block getRows] {
  set x [expr {[$core xMin] + $bay * $site_dbu}]
  foreach master $bay_cells {
    set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] "strap_[$row getName]_$master"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
    incr x [[$inst getMaster] getWidth]
  }
}

# POWER
step power
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
# The straps are made the VDD and VSS pins, whose labels LVS of the block needs.
define_pdn_grid -name core -pins Metal2
add_pdn_stripe -grid core -layer Metal1 -width 0.60 -followpins
foreach net {VSS VDD} site $strap_sites {
  add_pdn_stripe -grid core -layer Metal2 -nets $net -width $strap_width -number_of_straps 1 \
    -offset [expr {($bay + $site + 0.5) * $site_width}] -pitch [um [$core dx]]
}
add_pdn_connect -grid core -layers {Metal1 Metal2}
pdngen

set straps {}
foreach net {VDD VSS} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach box [$swire getWires] {
      if {[$box isVia] || [[$box getTechLayer] getName] ne "Metal2"} {
        continue
      }
      if {[$box xMin] < [$core xMin] + $bay * $site_dbu || [$box xMax] > [$core xMin] + ($bay + $bay_sites) * $site_dbu} {
        error "power: a $net strap at x = [um [$box xMin]] um leaves the strap bay"
      }
      lappend straps [list $net [um [expr {([$box xMin] + [$box xMax]) / 2}]]]
    }
  }
}
if {[llength $straps] != 2} {
  error "power: [llength $straps] Metal2 straps, and VDD and VSS need one each"
}

# PLACEMENT
step placement
global_placement -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement

# detailed_placement warns of the bay's fill cells (DPL-0037). They are fixed
# and stay where they are.
detailed_placement
check_placement -verbose

# ROUTING
step routing
# A0 of ulm_andp4_x1 and ulm_orp8_x1 has no legal Via1 landing beside the
# in-cell Metal2 stub (review S9). Metal1 is therefore a routing layer, and
# via_access_layer below Metal1 lets the router leave such pins on Metal1.
set_routing_layers -signal $signal_layers
global_route -congestion_report_file $out/congestion.rpt
detailed_route -output_drc $out/drc.rpt -droute_end_iter $route_iterations -via_access_layer Cont -verbose 1
set violations [detailed_route_num_drvs]
if {$violations != 0} {
  write_db $out/failed.odb
  error "routing: $violations violations after detailed routing, see $out/drc.rpt"
}

# FILL
step fill
filler_placement $fillers
check_placement -verbose

set counts [count_masters]
foreach master $physical_only {
  if {![dict exists $counts $master]} {
    error "fill: no $master was placed"
  }
}
foreach row [$block getRows] {
  set row_box [$row getBBox]
  set used 0
  set taps 0
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[$box yMin] == [$row_box yMin]} {
      incr used [expr {[$box xMax] - [$box xMin]}]
      if {[[$inst getMaster] getName] eq "ulm_tap"} {
        incr taps
      }
    }
  }
  if {$used != [$row_box xMax] - [$row_box xMin]} {
    error "fill: [$row getName] holds [um $used] of [um [expr {[$row_box xMax] - [$row_box xMin]}]] um"
  }
  if {$taps == 0} {
    error "fill: [$row getName] has no ulm_tap"
  }
}

# OUTPUT
step output
write_db $out/final.odb
write_def $out/final.def
write_verilog -remove_cells $physical_only $out/final.v

# PARASITICS
# The platform's OpenRCX rules, for the period and power benches of benches/block.
if {![file readable $platform/rcx_patterns.rules]} {
  error "output: $platform/rcx_patterns.rules is missing"
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/final.spef

set tech_layers [[ord::get_db_tech] getLayers]
set layer_lengths {}
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL" || [$net getWire] eq "NULL"} {
    continue
  }
  set index 0
  foreach length [drt::route_layer_lengths [$net getWire]] {
    set layer [lindex $tech_layers $index]
    if {$length > 0 && [$layer getType] eq "ROUTING"} {
      dict incr layer_lengths [$layer getName] $length
    }
    incr index
  }
}
set die [$block getDieArea]
set logic_area 0.0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getName] ni $physical_only} {
    set master [$inst getMaster]
    set logic_area [expr {$logic_area + [um [$master getWidth]] * [um [$master getHeight]]}]
  }
}
set report [open $out/flow.rpt w]
puts $report [format "utilisation %.3f" [expr {$logic_area / ([um [$core dx]] * [um [$core dy]])}]]
puts $report [format "die_um %.2f %.2f" [um [$die dx]] [um [$die dy]]]
puts $report [format "core_um %.2f %.2f" [um [$core dx]] [um [$core dy]]]
puts $report "rows [llength [$block getRows]]"
foreach strap [lsort -index 1 -real $straps] {
  puts $report [format "strap %s %.2f" {*}$strap]
}
dict for {master count} [lsort -stride 2 $counts] {
  puts $report "cells $master $count"
}
set wirelength 0
dict for {layer length} $layer_lengths {
  puts $report [format "wirelength_um %s %.2f" $layer [um $length]]
  incr wirelength $length
}
puts $report [format "wirelength_um total %.2f" [um $wirelength]]
puts $report "violations $violations"
close $report
step done
