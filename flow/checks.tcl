# Untimed endpoints: flop data pins and outputs that no constrained path reaches, which no slack can show.
proc dabrel_untimed_endpoints {} {
  set timed [dict create]
  foreach end [find_timing_paths -path_delay max -unconstrained -endpoint_path_count 1 -group_path_count 1000000] {
    if {![$end is_unconstrained]} { dict set timed [get_full_name [$end pin]] 1 }
  }
  set ends {}
  foreach pin [all_registers -data_pins] {
    if {[get_property $pin lib_pin_name] eq "D"} { lappend ends [get_full_name $pin] }
  }
  foreach port [all_outputs] { lappend ends [get_full_name $port] }
  set untimed {}
  foreach pin $ends {
    if {![dict exists $timed $pin]} { lappend untimed $pin }
  }
  return [list [llength $ends] $untimed]
}

proc dabrel_write_untimed { fh } {
  lassign [dabrel_untimed_endpoints] count untimed
  puts $fh "endpoints $count"
  puts $fh "untimed_endpoints [llength $untimed]"
  foreach pin [lrange $untimed 0 49] { puts $fh "untimed $pin" }
  return [llength $untimed]
}
