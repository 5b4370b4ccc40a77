# Time hushqa_parity8 at one corner with OpenSTA (python -m hushqa.block timing).

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "block timing: $name is not set" }
  return $::env($name)
}

set corner [need BLOCK_CORNER]
foreach lib [need BLOCK_LIBS] { read_liberty $lib }
read_verilog [need BLOCK_NETLIST]
link_design [need BLOCK_TOP]
read_sdc [need BLOCK_SDC]
if {[info exists ::env(BLOCK_SPEF)] && $::env(BLOCK_SPEF) ne ""} { read_spef $::env(BLOCK_SPEF) }

# every instance of a Liberty cell, since a black box has no arc
set boxes {}
foreach instance [get_cells *] {
  if {[get_property $instance liberty_cell] eq "NULL"} {
    lappend boxes "[get_full_name $instance] ([get_property $instance ref_name])"
  }
}
if {[llength $boxes] > 0} { error "block timing $corner: no Liberty cell for [join $boxes {, }]" }

# Every data pin must lie on a timed path, so that a cell without an arc fails here instead of leaving its
# fan-out unconstrained.
set untimed {}
foreach pin [get_pins -hierarchical *] {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq "" || [get_full_name $net] in {slp slpb}} { continue }
  if {[llength [find_timing_paths -through $pin -path_delay max]] == 0} {
    lappend untimed [get_full_name $pin]
  }
}
foreach port [concat [get_ports {d[*]}] [all_outputs]] {
  if {[llength [find_timing_paths -through $port -path_delay max]] == 0} {
    lappend untimed [get_full_name $port]
  }
}
if {[llength $untimed] > 0} {
  error "block timing $corner: no timed path through [join $untimed {, }]"
}

report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full -digits 4

set worst [find_timing_paths -path_delay max -sort_by_slack]
set path [lindex $worst 0]
set slack [get_property $path slack]
set arrival [get_property [lindex [get_property $path points] end] arrival]
set from [get_full_name [get_property $path startpoint]]
set to [get_full_name [get_property $path endpoint]]
puts [format "block timing %s: worst path %s to %s, arrival %.4f ns, slack %.4f ns" $corner $from $to $arrival $slack]
if {$slack < 0} { error "block timing $corner: negative slack $slack ns" }
