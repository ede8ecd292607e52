# FURL rows: endcaps, the header column and tap columns (ORFS TAPCELL_TCL).
#
# 1. Endcaps (furl_endcap) at both ends of every row: OpenROAD's place_endcaps.
# 2. Header column: a furl_hdrchain_small (trickle) and a furl_hdrchain_large
#    (strong) in every row, right of the left endcap, all at the same x so that
#    their Metal2 VDD straps stack into continuous vertical VDD lines.  The
#    enables are daisy-chained: port `sleep` -> SLEEP_IN of the small header of
#    row 0, up through the small headers of every row, then down through the
#    large headers, the last SLEEP_OUT -> port `sleep_ack`.  The trickle
#    headers of the whole block turn on before any strong one (staged wake-up).
# 3. Tap columns: furl_tap in every row at the same x (not OpenROAD's tapcell,
#    whose checkerboard puts taps of adjacent rows at different x: the taps'
#    Metal2 VDD straps would not stack into a column, and FURL's true VDD runs
#    on those columns).  Pitch at most FURL_TAP_PITCH_SITES (from LU.a/LU.b,
#    cells::max_tap_pitch_sites, build/cells.json), and no device farther than
#    half of that from a tap at the row ends; checked below, an error stops
#    the flow.
#
# The x of every VDD strap column is written to $RESULTS_DIR/furl_vdd_columns.txt
# for furl_pdn.tcl.

proc furl_fail {msg} {
  puts stderr "ERROR FURL tapcell: $msg"
  exit 1
}

set block [ord::get_db_block]
set db [ord::get_db]
set dbu [$block getDbUnitsPerMicron]

foreach m {furl_endcap furl_tap furl_hdrchain_small furl_hdrchain_large} {
  if { [$db findMaster $m] == "NULL" } { furl_fail "master $m not in the LEFs read" }
}
set pitch_max $::env(FURL_TAP_PITCH_SITES)

place_endcaps -left_edge furl_endcap -right_edge furl_endcap -prefix FURL_ENDCAP_

set rows [lsort -command {apply {{a b} {
  expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} [$block getRows]]
if { [llength $rows] < 2 } { furl_fail "fewer than 2 rows" }
set site_w [[[lindex $rows 0] getSite] getWidth]
set endcap_w [[$db findMaster furl_endcap] getWidth]
set x0 [lindex [[lindex $rows 0] getOrigin] 0]
set x1 [lindex [[[lindex $rows 0] getBBox] xMax]]
foreach r $rows {
  if { [lindex [$r getOrigin] 0] != $x0 || [[$r getBBox] xMax] != $x1 } {
    furl_fail "row [$r getName] does not span the same x as row 0 (cut rows are not supported)"
  }
}

proc furl_place {name master x y orient} {
  set block [ord::get_db_block]
  set inst [odb::dbInst_create $block [[ord::get_db] findMaster $master] $name]
  if { $inst == "NULL" } { furl_fail "cannot create $name ($master)" }
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
  return $inst
}

proc furl_net {name} {
  set block [ord::get_db_block]
  set n [$block findNet $name]
  if { $n != "NULL" } { furl_fail "net $name exists already in the design" }
  return [odb::dbNet_create $block $name]
}

# --- header column --------------------------------------------------------
set small_w [[$db findMaster furl_hdrchain_small] getWidth]
set large_w [[$db findMaster furl_hdrchain_large] getWidth]
set hx [expr {$x0 + $endcap_w}]
set small {}
set large {}
set i 0
foreach r $rows {
  set y [lindex [$r getOrigin] 1]
  set o [$r getOrient]
  lappend small [furl_place FURL_HDR_S_$i furl_hdrchain_small $hx $y $o]
  lappend large [furl_place FURL_HDR_L_$i furl_hdrchain_large [expr {$hx + $small_w}] $y $o]
  incr i
}
set chain [concat $small [lreverse $large]]
foreach pname {sleep sleep_ack} {
  if { [$block findBTerm $pname] != "NULL" } { furl_fail "the design has a port $pname already" }
}
set net [furl_net sleep]
set bt [odb::dbBTerm_create $net sleep]
$bt setIoType INPUT
set k 0
foreach inst $chain {
  [$inst findITerm SLEEP_IN] connect $net
  set net [furl_net furl_sleep_chain_$k]
  [$inst findITerm SLEEP_OUT] connect $net
  incr k
}
# the last link is the acknowledge port
$net rename sleep_ack
set bt [odb::dbBTerm_create $net sleep_ack]
$bt setIoType OUTPUT

# --- tap columns ------------------------------------------------------------
set tap_w [[$db findMaster furl_tap] getWidth]
set tap_sites [expr {$tap_w / $site_w}]
# free span for logic: from the header column's right edge to the right endcap
set s0 [expr {($hx + $small_w + $large_w - $x0) / $site_w}]
set s1 [expr {($x1 - $endcap_w - $x0) / $site_w}]
set span [expr {$s1 - $s0}]
# n columns at pitch p (sites), centred in the span; end gaps at most
# (pitch_max - tap_sites) / 2 sites, i.e. half the largest gap between taps.
set end_max [expr {($pitch_max - $tap_sites) / 2}]
set n 1
while 1 {
  set p [expr {$n > 1 ? min($pitch_max, $span / $n) : 0}]
  set used [expr {($n - 1) * $p + $tap_sites}]
  set a [expr {($span - $used) / 2}]
  if { $a <= $end_max && ($span - $used - $a) <= $end_max } { break }
  incr n
  if { $n > 1000 } { furl_fail "no tap column plan for a span of $span sites" }
}
set gaps [list $a [expr {$span - $used - $a}]]
if { $n > 1 } { lappend gaps [expr {$p - $tap_sites}] }
foreach g $gaps {
  if { $g < 0 } { furl_fail "tap plan: negative gap ($n columns, pitch $p, span $span)" }
}
if { [lindex $gaps 0] > $end_max || [lindex $gaps 1] > $end_max || $p > $pitch_max } {
  furl_fail "tap plan breaks LU spacing: $n columns, pitch $p sites (max $pitch_max), end gaps [lrange $gaps 0 1] sites (max $end_max)"
}
set tap_x {}
for {set c 0} {$c < $n} {incr c} {
  lappend tap_x [expr {$x0 + ($s0 + $a + $c * $p) * $site_w}]
}
set i 0
foreach r $rows {
  set y [lindex [$r getOrigin] 1]
  set c 0
  foreach x $tap_x {
    furl_place FURL_TAP_${c}_$i furl_tap $x $y [$r getOrient]
    incr c
  }
  incr i
}
puts "FURL tapcell: [llength $rows] rows, header column at x [expr {double($hx) / $dbu}] um, $n tap column(s) at pitch $p sites (max $pitch_max), end gaps [lrange $gaps 0 1] sites (max $end_max)"

# --- VDD strap columns (Metal2 VDD pin shapes of taps and headers) --------
set cols {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set m [$master getName]
  if { $m ne "furl_tap" && ![string match furl_hdrchain_* $m] } { continue }
  set o [$inst getOrient]
  if { $o ne "R0" && $o ne "MX" } { furl_fail "[$inst getName]: orientation $o (rows are R0/MX)" }
  set ix [lindex [$inst getLocation] 0]
  foreach mp [[$master findMTerm VDD] getMPins] {
    foreach b [$mp getGeometry] {
      if { [[$b getTechLayer] getName] ne "Metal2" } { continue }
      # vertical edge-to-edge straps only (the full row height)
      if { [$b yMin] != 0 || [$b yMax] != [$master getHeight] } { continue }
      lappend cols [list [expr {$ix + [$b xMin]}] [expr {$ix + [$b xMax]}] \
                      [expr {$m eq "furl_tap" ? "tap" : "header"}]]
    }
  }
}
set cols [lsort -unique $cols]
set f [open $::env(RESULTS_DIR)/furl_vdd_columns.txt.tmp w]
foreach c $cols { puts $f $c }
close $f
file rename -force $::env(RESULTS_DIR)/furl_vdd_columns.txt.tmp $::env(RESULTS_DIR)/furl_vdd_columns.txt
puts "FURL tapcell: [llength $cols] VDD strap column(s)"
