# Place and route one block with OpenROAD, after the ORFS sky130hd steps, without synthesis, CTS or repair.
#   openroad -no_splash -exit block/flow.tcl     (block/run.py sets the environment)
# Env: DESIGN VERILOG SDC OUT PLATFORM_DIR TECH_LEF LEFS LIBS UTIL MIN_CORE ADDITIONAL_SITES TAP_CELL_NAME FILL_CELLS
#      DONT_TOUCH_NETS THREADS
# Each step prints "STEP <name> <seconds>" so that run.py can time it.
proc env {n} { return $::env($n) }
proc step {name body} {
  set t0 [clock milliseconds]
  uplevel 1 $body
  puts [format "STEP %s %.2f" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
set P [env PLATFORM_DIR]
set_thread_count [env THREADS]

step read {
  read_lef [env TECH_LEF]
  foreach f [env LEFS] { read_lef $f }
  foreach f [env LIBS] { read_liberty $f }
  read_verilog [env VERILOG]
  link_design [env DESIGN]
  read_sdc [env SDC]
}

# Our clock and register nets keep the cells we chose: nothing below calls CTS, repair_design,
# repair_timing, remove_buffers or buffer_ports, and these nets (and, after the power connections, all
# instances) are dont_touch besides.
set_dont_touch [get_nets [env DONT_TOUCH_NETS]]

# Square core at UTIL percent, but no smaller than MIN_CORE um: the platform's met4/met5 straps
# (pitch 27.14/27.2 um, offset 13.6 um) need room for one strap of each net.
proc core_side {} {
  set a 0.0
  foreach i [[ord::get_db_block] getInsts] {
    set m [$i getMaster]; set a [expr {$a + [$m getWidth] * [$m getHeight]}]
  }
  set um [[ord::get_db_tech] getDbUnitsPerMicron]
  set side [expr {sqrt($a / ($um * $um) * 100.0 / [env UTIL])}]
  set step 5.44
  return [expr {max([env MIN_CORE], ceil($side / $step) * $step)}]
}

step floorplan {
  set c [core_side]; set m 2.72
  initialize_floorplan -die_area [list 0 0 [expr {$c + 2 * $m}] [expr {$c + 2 * $m}]] \
    -core_area [list $m $m [expr {$c + $m}] [expr {$c + $m}]] \
    -site unithd -additional_sites [env ADDITIONAL_SITES]
  source $P/make_tracks.tcl
  set_routing_layers -signal met1-met5
  set_pin_length -hor_length 1.0 -ver_length 1.0   ;# met3 pins of 0.3 x 1.0 um meet m3.6 (area 0.24 um2)
  place_pins -hor_layers met3 -ver_layers met2
}

step tapcell {
  set ::env(TAP_CELL_NAME) [env TAP_CELL_NAME]
  source $P/tapcell.tcl
}

# CHAIN (optional): instances placed in this order along the single-height rows, serpentine from the
# bottom row (right-to-left rows mirrored about y), between the tap cells, FIRM, before global placement. The NRBL register's boot nodes
# (a stage's SO to the next stage's D) are bootstrapped capacitive nodes: every um of wire adds to their
# parasitic capacitance, so the stages sit one after the other (the placer puts their output buffers).
proc occupied {row} {
  set rb [$row getBBox]; set spans {}
  foreach i [[ord::get_db_block] getInsts] {
    if {![$i isPlaced]} continue
    set b [$i getBBox]
    if {[$b yMin] < [$rb yMax] && [$b yMax] > [$rb yMin]} { lappend spans [list [$b xMin] [$b xMax]] }
  }
  return $spans
}
proc fits {x w spans} {
  foreach s $spans { if {$x < [lindex $s 1] && $x + $w > [lindex $s 0]} { return 0 } }
  return 1
}
# right-to-left rows take the cells mirrored about y, so that each SO still faces the next D
proc flip {orient ltr} {
  if {$ltr} { return $orient }
  return [dict get {R0 MY MX R180} $orient]
}
proc place_chain {names} {
  set block [ord::get_db_block]
  set rows [lsort -command {apply {{a b} {expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}}}} \
    [lsearch -all -inline -not [lmap r [$block getRows] {expr {[[$r getSite] getName] eq "unithd" ? $r : ""}}] {}]]
  set r 0; set k 0
  foreach row $rows {
    set rb [$row getBBox]; set site [[$row getSite] getWidth]; set spans [occupied $row]
    set ltr [expr {$r % 2 == 0}]
    set x [expr {$ltr ? [$rb xMin] : [$rb xMax]}]
    while {$k < [llength $names]} {
      set inst [$block findInst [lindex $names $k]]
      set w [[$inst getMaster] getWidth]
      set x0 [expr {$ltr ? $x : $x - $w}]
      while {($ltr ? $x0 + $w <= [$rb xMax] : $x0 >= [$rb xMin]) && ![fits $x0 $w $spans]} {
        set x0 [expr {$ltr ? $x0 + $site : $x0 - $site}]
      }
      if {$ltr ? $x0 + $w > [$rb xMax] : $x0 < [$rb xMin]} break
      $inst setOrient [flip [$row getOrient] $ltr]
      $inst setLocation $x0 [$rb yMin]
      $inst setPlacementStatus FIRM
      lappend spans [list $x0 [expr {$x0 + $w}]]
      set x [expr {$ltr ? $x0 + $w : $x0}]
      incr k
    }
    incr r
    if {$k == [llength $names]} break
  }
  if {$k < [llength $names]} { error "CHAIN: only $k of [llength $names] instances fit in the rows" }
  puts "CHAIN_PLACED $k in $r rows"
}

step place {
  if {[info exists ::env(CHAIN)] && $::env(CHAIN) ne ""} { place_chain $::env(CHAIN) }
  global_placement -density 0.6 -skip_io
  place_pins -hor_layers met3 -ver_layers met2
  global_placement -density 0.6
  detailed_placement
  optimize_mirroring
  check_placement -verbose
}

# pdngen does not look into standard cells: its met1-met4 via stacks would short a cell's own met2
# (our double-height cells join their outputs in met2). So the grid is made after placement, with a
# temporary met2-and-up obstruction over every instance whose master has shapes there; pdngen leaves
# out the vias at those crossings (the rails stay joined at the others).
proc upper_layers {master} {
  set layers {}
  foreach b [$master getObstructions] { lappend layers [[$b getTechLayer] getName] }
  foreach t [$master getMTerms] { foreach p [$t getMPins] { foreach b [$p getGeometry] {
    lappend layers [[$b getTechLayer] getName] } } }
  return [lsearch -all -inline -regexp [lsort -unique $layers] {^met[2-5]$}]
}
step pdn {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set obs {}
  foreach i [$block getInsts] {
    set b [$i getBBox]
    foreach l [upper_layers [$i getMaster]] {
      lappend obs [odb::dbObstruction_create $block [$tech findLayer $l] \
        [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
    }
  }
  puts "PDN_OBSTRUCTIONS [llength $obs]"
  source $P/pdn.tcl
  pdngen
  foreach o $obs { odb::dbObstruction_destroy $o }
}
set_dont_touch [get_cells *]   ;# after global_connect: dont_touch instances are skipped by it

step grt {
  global_route -verbose
}

# nrbl32, and allcells without dlxtp_1, finish at the 3rd iteration; a cell the router cannot finish around
# (dlxtp_1: its Q) fails after the 16th rather than after 64 (11 min on 2 cores).
step drt {
  detailed_route -output_drc [env OUT]/drt.rpt -verbose 1 -droute_end_iter 16
  set n [detailed_route_num_drvs]
  puts "DRT_VIOLATIONS $n"
}

step fill {
  filler_placement [env FILL_CELLS]
  check_placement -verbose
}

step write {
  write_db [env OUT]/[env DESIGN].odb
  write_def [env OUT]/[env DESIGN].def
  write_verilog -include_pwr_gnd [env OUT]/[env DESIGN]_pwr.v
  write_verilog [env OUT]/[env DESIGN]_routed.v
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $P/rcx_patterns.rules
  write_spef [env OUT]/[env DESIGN].spef
  report_design_area
  puts "ANTENNA [check_antennas]"
  set um [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
  set die [[ord::get_db_block] getDieArea]
  puts [format "DIE_UM %.3f %.3f" [expr {[$die dx] / $um}] [expr {[$die dy] / $um}]]
}
