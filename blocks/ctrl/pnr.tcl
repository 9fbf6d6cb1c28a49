# grims12t_ctrl place and route

proc env_or {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
  return $default
}

# Read paths from the environment
set design    grims12t_ctrl
set template  [env_or TEMPLATE_TCL tech/grims12t.tcl]
set tech_lef  [env_or TECH_LEF $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
set site_lef  [env_or SITE_LEF views/lef/grims12t_site.lef]
set cell_lefs [env_or CELL_LEFS "build/lef/grims12t_inv_1.lef build/lef/grims12t_tap_1.lef"]
set hd_tracks [env_or HD_TRACKS_TCL $::env(FLOW_HOME)/platforms/sky130hd/make_tracks.tcl]
set verilog   [env_or VERILOG blocks/ctrl/ctrl.v]
set out_dir   [env_or OUT_DIR build/ctrl]
set threads   [env_or THREADS 1]

source $template

# Set block parameters
set tap_cell  grims12t_tap_1
set fill_cell grims12t_fill_1
set util      0.45  ;# target core utilisation by the logic cells (taps come on top)
set margin_x  10    ;# sites of die margin left and right, for the pins
set margin_y  1     ;# rows of die margin below and above
set signal_layers met1-met4
set seed      42    ;# detailed_route only; place_pins and global_placement are deterministic
set strap_w   1.60  ;# met4 strap width, as sky130hd

proc fail {msg} {
  puts stderr "ERROR: $msg"
  exit 1
}

# Log each step's time
set ::t_last [clock milliseconds]
proc step_done {name} {
  set now [clock milliseconds]
  puts [format "STEP %-18s %7.2f s" $name [expr {($now - $::t_last) / 1000.0}]]
  set ::t_last $now
}

proc um {dbu} { return [expr {double($dbu) / [[ord::get_db_block] getDbUnitsPerMicron]}] }

# Reduce a track offset into [0, pitch)
proc track_offset {origin first pitch} {
  set g 0.005
  set o [expr {round(($origin + $first) / $g)}]
  set p [expr {round($pitch / $g)}]
  return [expr {(($o % $p + $p) % $p) * $g}]
}

proc main {} {
  global design template tech_lef site_lef cell_lefs hd_tracks verilog out_dir threads
  global tap_cell fill_cell util margin_x margin_y signal_layers seed strap_w
  global GRIMS_SITE GRIMS_SITE_W GRIMS_CELL_H GRIMS_TRACK_X0 GRIMS_TRACK_XPITCH
  global GRIMS_TRACK_Y0 GRIMS_TRACK_YPITCH GRIMS_RAIL_W GRIMS_LU_REACH GRIMS_TAP_PITCH_SITES

  file mkdir $out_dir
  set_thread_count $threads

  # Read the design
  read_lef $tech_lef
  read_lef $site_lef
  foreach lef $cell_lefs { read_lef $lef }
  read_verilog $verilog
  link_design $design
  set block [ord::get_db_block]
  step_done read

  # Size the core for the utilisation
  set cell_area 0.0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set cell_area [expr {$cell_area + [um [$m getWidth]] * [um [$m getHeight]]}]
  }
  set core_area [expr {$cell_area / $util}]
  set rows  [expr {max(2, round(sqrt($core_area) / $GRIMS_CELL_H))}]
  set sites [expr {int(ceil($core_area / ($rows * $GRIMS_CELL_H) / $GRIMS_SITE_W))}]
  set core_w [expr {$sites * $GRIMS_SITE_W}]
  set core_h [expr {$rows * $GRIMS_CELL_H}]
  # Put the core origin on the site grid
  set core_x [expr {$margin_x * $GRIMS_SITE_W}]
  set core_y [expr {$margin_y * $GRIMS_CELL_H}]
  set die_w  [expr {$core_w + 2 * $core_x}]
  set die_h  [expr {$core_h + 2 * $core_y}]
  initialize_floorplan -site $GRIMS_SITE \
    -die_area  [list 0 0 $die_w $die_h] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_w}] [expr {$core_y + $core_h}]]
  if {[llength [$block getRows]] != $rows} {
    fail "floorplan made [llength [$block getRows]] rows, $rows wanted"
  }
  puts [format "core %.2f x %.2f um (%d rows x %d sites), cells %.1f um2" \
          $core_w $core_h $rows $sites $cell_area]

  # Make tracks, li1, met1 and met2 on the template grid
  set f [open $hd_tracks]
  set hd [read $f]
  close $f
  foreach line [split $hd "\n"] {
    if {![regexp {^\s*make_tracks\s+(\S+)\s+(.*)$} $line -> layer opts]} { continue }
    array unset o
    array set o $opts
    set xo $o(-x_offset); set xp $o(-x_pitch)
    set yo $o(-y_offset); set yp $o(-y_pitch)
    if {$layer in {li1 met2}} { set xo $GRIMS_TRACK_X0; set xp $GRIMS_TRACK_XPITCH }
    if {$layer in {li1 met1}} { set yo $GRIMS_TRACK_Y0; set yp $GRIMS_TRACK_YPITCH }
    make_tracks $layer \
      -x_offset [track_offset $core_x $xo $xp] -x_pitch $xp \
      -y_offset [track_offset $core_y $yo $yp] -y_pitch $yp
  }
  step_done floorplan

  # Place taps at half the template pitch. tapcell puts inner-row taps 2 x distance apart in a
  # checkerboard, so taps in a row stand one template pitch (GRIMS_TAP_PITCH_SITES sites) apart, the
  # most that latch-up allows. An inner row's first tap then lies a whole pitch from its start, so the
  # tap is also the endcap, which taps both ends of every row.
  set tap_pitch [expr {$GRIMS_TAP_PITCH_SITES * $GRIMS_SITE_W}]
  set tap_distance [expr {$tap_pitch / 2.0}]
  tapcell -tapcell_master $tap_cell -endcap_master $tap_cell \
    -distance $tap_distance -tap_prefix TAP_ -endcap_prefix ENDCAP_
  step_done tapcell

  # Build the power grid
  add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
  add_global_connection -net VPWR -pin_pattern {^VPB$}
  add_global_connection -net VGND -pin_pattern {^VGND$} -ground
  add_global_connection -net VGND -pin_pattern {^VNB$}
  global_connect
  set_voltage_domain -name CORE -power VPWR -ground VGND
  define_pdn_grid -name core -voltage_domains CORE -pins met4
  add_pdn_stripe -grid core -layer met1 -width $GRIMS_RAIL_W -followpins
  # Place two met4 strap pairs on whole sites, so that every strap lies inside the core
  set pitch_sites [expr {$sites / 2}]
  set strap_pitch [expr {$pitch_sites * $GRIMS_SITE_W}]
  set strap_off   [expr {round($pitch_sites / 4.0) * $GRIMS_SITE_W}]
  add_pdn_stripe -grid core -layer met4 -width $strap_w -pitch $strap_pitch \
    -spacing [expr {$strap_pitch / 2.0 - $strap_w}] -offset $strap_off -starts_with POWER
  add_pdn_connect -grid core -layers {met1 met4}
  pdngen
  step_done pdngen

  # Place pins and cells
  place_pins -hor_layers met3 -ver_layers met2
  global_placement -density [expr {$util + 0.15}] -skip_io
  step_done global_place
  detailed_placement
  optimize_mirroring
  check_placement -verbose
  step_done detailed_place

  # Fill gaps before routing, so that the router sees the final rows
  filler_placement -prefix FILL_ $fill_cell
  check_placement -verbose
  step_done fill

  # Route on met1 to met4, reaching li1 pins through mcon
  set_routing_layers -signal $signal_layers
  global_route -congestion_iterations 30
  step_done global_route
  detailed_route -or_seed $seed -droute_end_iter 64 \
    -output_drc $out_dir/drc.rpt -verbose 1
  set drvs [detailed_route_num_drvs]
  step_done detailed_route
  if {$drvs != 0} { fail "detailed route left $drvs violations ($out_dir/drc.rpt)" }
  if {![design_is_routed -verbose]} { fail "nets left unrouted" }
  check_antennas

  # Check and write outputs
  check_placement -verbose
  foreach net {VPWR VGND} {
    if {![check_power_grid -net $net]} { fail "power grid of $net is not connected" }
  }
  report_design_area
  write_db $out_dir/$design.odb
  write_def $out_dir/$design.def
  write_verilog $out_dir/$design.v
  step_done write
}

if {[catch main err]} {
  puts stderr $::errorInfo
  fail $err
}
exit 0
