# Constraint check after the floorplan (2_dabrel_checks.rpt): the flow stops here when its constraints leave an
# endpoint untimed, since no later step can time it.
source $::env(FLOW_DIR)/checks.tcl
set fh [open $::env(REPORTS_DIR)/2_dabrel_checks.rpt w]
set untimed [dabrel_write_untimed $fh]
close $fh
if {$untimed > 0} {
  error "the constraints leave $untimed endpoints untimed (2_dabrel_checks.rpt)"
}
