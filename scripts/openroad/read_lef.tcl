# OpenROAD reads FURL's LEF after the kit's technology LEF, without a LEF
# error, and finds every macro and the site.  Fails (exit 1) otherwise.
#   openroad -no_init -exit scripts/openroad/read_lef.tcl   (run from the repository root)
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
read_lef $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef views/lef/furl_tech.lef
read_lef views/lef/furl.lef
set db [ord::get_db]
set masters 0
set sites 0
foreach lib [$db getLibs] {
  if {[string match furl* [$lib getName]]} {
    incr masters [llength [$lib getMasters]]
    incr sites [llength [$lib getSites]]
  }
}
set expected [regexp -all -line {^MACRO } [read [open views/lef/furl.lef]]]
puts "read_lef: $masters of $expected FURL macros, $sites site(s)"
if {$masters != $expected || $expected == 0 || $sites != 1} { exit 1 }
