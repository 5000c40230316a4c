# Bench flow's checks on the routed design, beside the flow's reports (6_dabrel_checks.rpt): the worst slack at
# each corner and the untimed endpoints.
source $::env(FLOW_DIR)/checks.tcl
set fh [open $::env(REPORTS_DIR)/6_dabrel_checks.rpt w]

# worst slack per corner
foreach corner $::env(CORNERS) {
  foreach {kind delay} {setup max hold min} {
    set worst ""
    foreach end [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set slack [$end slack]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no $kind path at corner $corner" }
    puts $fh "${kind}_slack_ps $corner [format %.2f [expr {$worst * 1e12}]]"
  }
}
dabrel_write_untimed $fh
close $fh
