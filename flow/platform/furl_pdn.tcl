# FURL power grid (ORFS PDN_TCL).  Three supplies:
#   VSS   ground: Metal1 rail at the bottom of R0 rows (followpins, 0.30 wide
#         as the cells' rails), joined by a Metal2 stripe over the left endcap
#         column (Via1 on every VSS rail; furl_pdn_post.tcl).
#   VDDV  switched supply: Metal1 rail at the top of R0 rows (followpins),
#         driven by the header column, joined by a Metal2 stripe over the
#         right endcap column (Via1 on every VDDV rail; furl_pdn_post.tcl).
#   VDD   true supply: never on Metal1.  Metal2 stripes 0.26 wide laid exactly
#         on the VDD straps of the tap columns (the cells' own pins: x from
#         $RESULTS_DIR/furl_vdd_columns.txt, written by furl_tapcell.tcl),
#         joined by horizontal Metal3 stripes through the middle of rows (Via2
#         on every strap crossing).  The header column's straps, stacked
#         edge to edge, are continuous Metal2 VDD lines of their own; the
#         Metal3 stripes are extended over them with a Via2 on each
#         (furl_pdn_post.tcl).  VDD reaches every header's switch source,
#         every header's always-on enable buffer and every tap's NWell tie this
#         way; no cell's VDDV pin or rail touches it.

proc furl_pdn_fail {msg} {
  puts stderr "ERROR FURL pdn: $msg"
  exit 1
}

add_global_connection -net {VDDV} -pin_pattern {^VDDV$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDDV} -ground {VSS} -secondary_power {VDD}
define_pdn_grid -name {grid} -voltage_domains {CORE}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cx0 [$core xMin]
set cx1 [$core xMax]
set cy0 [$core yMin]
set cy1 [$core yMax]
proc um {v} { return [format %.3f [expr {double($v) / [[ord::get_db_block] getDbUnitsPerMicron]}]] }

add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.30} -followpins

# The VSS and VDDV joiners over the endcap columns and the VDD joints to the
# header column are drawn after pdngen by furl_pdn_post.tcl: pdngen adds a
# stripe of the domain's other net to a one-net Metal2 stripe set (measured:
# `-nets {VSS}` at the left endcap also drew a VDDV stripe mid-core), refuses
# a stripe whose offset + width passes the core edge (PDN-0185), and a pdngen
# stripe over the header column makes the detailed placer's blocked-layer
# check (DPL-0010: vertical Metal2 power wire over a cell that uses Metal2,
# whatever the nets) reject the headers.  pdngen's -offset gives the
# stripe's centre line.
set w2 [expr {round(0.26 * $dbu)}]
set pitch_all [expr {$cx1 - $cx0}]

# VDD on the strap columns
set fn $::env(RESULTS_DIR)/furl_vdd_columns.txt
if { ![file exists $fn] } { furl_pdn_fail "$fn missing (written by furl_tapcell.tcl)" }
set f [open $fn]
set cols [split [string trim [read $f]] "\n"]
close $f
if { [llength $cols] == 0 } { furl_pdn_fail "$fn lists no VDD column" }
foreach c $cols {
  lassign $c xa xb kind
  if { $kind ne "tap" } { continue }
  if { $xb - $xa != $w2 } { furl_pdn_fail "VDD strap [um $xa]..[um $xb] is not 0.26 wide" }
  add_pdn_stripe -grid {grid} -layer {Metal2} -width 0.26 -nets {VDD} \
    -offset [um [expr {($xa + $xb) / 2 - $cx0}]] -pitch [um $pitch_all] -number_of_straps 1
}

# VDD joiners on Metal3 through the middle of every FURL_VDD_M3_EVERY-th row
set rowh [expr {round(3.36 * $dbu)}]
set every [expr {[info exists ::env(FURL_VDD_M3_EVERY)] ? $::env(FURL_VDD_M3_EVERY) : 4}]
set nrows [expr {($cy1 - $cy0) / $rowh}]
set w3 [expr {round(0.30 * $dbu)}]
set off3 [expr {$rowh / 2}]
add_pdn_stripe -grid {grid} -layer {Metal3} -width 0.30 -nets {VDD} \
  -offset [um $off3] -pitch [um [expr {$every * $rowh}]]

add_pdn_connect -grid {grid} -layers {Metal2 Metal3}
