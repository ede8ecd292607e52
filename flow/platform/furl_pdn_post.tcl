# After pdngen (ORFS POST_PDN_TCL): the two supply pieces pdngen cannot draw
# for FURL (see furl_pdn.tcl), with the vias pdngen made for the same layer
# pairs:
#   - VSS joiner: Metal2 0.26 wide over the left endcap column, a Via1 (the
#     kit's Via1_XY: Metal1 0.29 x 0.21 inside the 0.30 rail, Metal2
#     0.20 x 0.29 inside the 0.26 stripe) on every VSS Metal1 rail;
#   - VDDV joiner: the same over the right endcap column on every VDDV rail;
#   - VDD at the header column: every Metal3 VDD stripe extended left over the
#     header column's VDD straps (stacked edge to edge, continuous Metal2), a
#     Via2 on each strap.

proc furl_post_fail {msg} {
  puts stderr "ERROR FURL pdn_post: $msg"
  exit 1
}

set block [ord::get_db_block]
set tech [[ord::get_db] getTech]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set m1 [$tech findLayer Metal1]
set m2 [$tech findLayer Metal2]
set m3 [$tech findLayer Metal3]

# boxes of a net on a layer (wires), and a via between two layers
proc furl_boxes {net layer} {
  set out {}
  foreach sw [$net getSWires] {
    foreach b [$sw getWires] {
      if { ![$b isVia] && [[$b getTechLayer] getName] eq $layer } { lappend out $b }
    }
  }
  return $out
}
proc furl_find_via {net bottom} {
  foreach sw [$net getSWires] {
    foreach b [$sw getWires] {
      if { ![$b isVia] } { continue }
      set v [$b getBlockVia]
      if { $v == "NULL" } { continue }
      if { [[$v getBottomLayer] getName] eq $bottom } { return $v }
    }
  }
  return "NULL"
}

set vss [$block findNet VSS]
set vddv [$block findNet VDDV]
set vdd [$block findNet VDD]
foreach {n v} [list VSS $vss VDDV $vddv VDD $vdd] {
  if { $v == "NULL" } { furl_post_fail "no net $n after pdngen" }
}
set via1 [$tech findVia Via1_XY]
if { $via1 == "NULL" } { furl_post_fail "technology LEF has no VIA Via1_XY" }
set via2 [furl_find_via $vdd Metal2]
if { $via2 == "NULL" } { furl_post_fail "pdngen made no Via2 on VDD (tap columns x Metal3 stripes)" }

# --- VSS / VDDV joiners over the endcap columns ----------------------------
set ew [[[ord::get_db] findMaster furl_endcap] getWidth]
set hw [expr {round(0.13 * $dbu)}]
foreach {name net xc} [list VSS $vss [expr {[$core xMin] + $ew / 2}] VDDV $vddv [expr {[$core xMax] - $ew / 2}]] {
  set rails [furl_boxes $net Metal1]
  if { [llength $rails] == 0 } { furl_post_fail "no $name Metal1 rail (followpins)" }
  set ylo {}
  set yhi {}
  set sw [odb::dbSWire_create $net ROUTED]
  foreach r $rails {
    if { [$r xMin] > $xc - $hw || [$r xMax] < $xc + $hw } {
      furl_post_fail "$name rail at y [$r yMin] does not reach the endcap column at x $xc"
    }
    lappend ylo [$r yMin]
    lappend yhi [$r yMax]
    odb::dbSBox_create $sw $via1 $xc [expr {([$r yMin] + [$r yMax]) / 2}] STRIPE
  }
  odb::dbSBox_create $sw $m2 [expr {$xc - $hw}] [tcl::mathfunc::min {*}$ylo] \
    [expr {$xc + $hw}] [tcl::mathfunc::max {*}$yhi] STRIPE
  puts "FURL pdn_post: $name joiner at x [expr {double($xc) / $dbu}] um, [llength $rails] Via1"
}

# --- VDD: Metal3 stripes over the header column ----------------------------
set fn $::env(RESULTS_DIR)/furl_vdd_columns.txt
set f [open $fn]
set hcols {}
foreach c [split [string trim [read $f]] "\n"] {
  lassign $c xa xb kind
  if { $kind eq "header" } { lappend hcols [list $xa $xb] }
}
close $f
if { [llength $hcols] == 0 } { furl_post_fail "$fn lists no header VDD strap" }
set stripes [furl_boxes $vdd Metal3]
if { [llength $stripes] == 0 } { furl_post_fail "no Metal3 VDD stripe from pdngen" }
set xmin [tcl::mathfunc::min {*}[lmap c $hcols {lindex $c 0}]]
set enc [expr {round(0.015 * $dbu)}]
set sw [odb::dbSWire_create $vdd ROUTED]
set nvia 0
foreach s $stripes {
  set y [expr {([$s yMin] + [$s yMax]) / 2}]
  odb::dbSBox_create $sw $m3 [expr {$xmin - $enc}] [$s yMin] [expr {[$s xMin] + ([$s yMax] - [$s yMin])}] [$s yMax] STRIPE
  foreach c $hcols {
    lassign $c xa xb
    odb::dbSBox_create $sw $via2 [expr {($xa + $xb) / 2}] $y STRIPE
    incr nvia
  }
}
puts "FURL pdn_post: [llength $stripes] Metal3 VDD stripe(s) extended over [llength $hcols] header strap column(s), $nvia Via2"

# --- block supply ports VDD and VSS ------------------------------------------
# One Metal2 pin each, on the VSS joiner and on the first tap column's VDD
# stripe, in the middle of the bottom row (its bottom rail is VSS, so the VSS
# joiner reaches it whatever the row count): the DEF then names them, and the merged
# GDS carries their labels (the kit's LVS matches top ports by label).  VDDV is
# internal to the block (made by the headers), so it has no port.
set rowh [expr {round(3.36 * $dbu)}]
set ypin [expr {[$core yMin] + $rowh / 2}]
set hpin [expr {round(0.50 * $dbu)}]
set vdd_m2 [lsort -integer -index 0 [lmap b [furl_boxes $vdd Metal2] {list [$b xMin] [$b xMax]}]]
if { [llength $vdd_m2] == 0 } { furl_post_fail "no VDD Metal2 stripe for the VDD port" }
set vss_x [expr {[$core xMin] + $ew / 2}]
foreach {name net sig x0 x1} [list VSS $vss GROUND [expr {$vss_x - $hw}] [expr {$vss_x + $hw}] \
                                   VDD $vdd POWER {*}[lindex $vdd_m2 0]] {
  if { [$block findBTerm $name] != "NULL" } { furl_post_fail "the design has a port $name already" }
  set bt [odb::dbBTerm_create $net $name]
  $bt setSigType $sig
  $bt setIoType INOUT
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $m2 $x0 [expr {$ypin - $hpin / 2}] $x1 [expr {$ypin + $hpin / 2}]
  $bp setPlacementStatus FIRM
}
puts "FURL pdn_post: supply ports VDD, VSS on Metal2"
