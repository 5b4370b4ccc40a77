# Place and route hushqa_parity8 on the sky130hs platform with OpenROAD (make block).

proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "block flow: $name is not set" }
  return $::env($name)
}

# Take a variable of the platform's config.mk where it lies, so that its scripts see the platform's values.
proc platform_var {name} {
  set stream [open [file join $::platform config.mk]]
  set text [read $stream]
  close $stream
  if {![regexp -line "^export $name \\??= *(.*\\S)\\s*\$" $text -> value]} {
    error "block flow: $::platform/config.mk sets no $name"
  }
  return $value
}

set platform [need PLATFORM_DIR]
set out [need BLOCK_OUT]
set top [need BLOCK_TOP]
set threads [need BLOCK_THREADS]
foreach name {TAP_CELL_NAME MIN_ROUTING_LAYER MIN_CLK_ROUTING_LAYER MAX_ROUTING_LAYER FILL_CELLS PLACE_SITE} {
  set ::env($name) [platform_var $name]
}
set_thread_count $threads
file mkdir $out

# design
read_lef [file join $platform lef sky130_fd_sc_hs.tlef]
read_lef [file join $platform lef sky130_fd_sc_hs_merged.lef]
foreach lef [need BLOCK_LEFS] { read_lef $lef }
read_verilog [need BLOCK_NETLIST]
link_design $top

# floorplan
initialize_floorplan -utilization [need BLOCK_UTILIZATION] -aspect_ratio 1 -core_space 2.0 -site $::env(PLACE_SITE)
source [file join $platform make_tracks.tcl]
place_pins -hor_layers met3 -ver_layers met2
source [file join $platform tapcell.tcl]
source [file join $platform pdn.tcl]
pdngen

# placement
# There is no resizer and no clock tree step, because none of our cells is a buffer and a kit buffer has no
# netlist for the routed LVS.
set_placement_padding -global -left 0 -right 0
global_placement -density [need BLOCK_DENSITY] -skip_io
detailed_placement
check_placement -verbose
write_db [file join $out placed.odb]
write_def [file join $out placed.def]

# routing
source [file join $platform fastroute.tcl]
global_route -verbose
detailed_route -output_drc [file join $out route_drc.rpt] -or_seed 1 -verbose 1
set violations [detailed_route_num_drvs]
puts "block flow: $violations detailed-route violations left"
if {$violations != 0} { error "block flow: detailed route left $violations violations" }

# fill
filler_placement $::env(FILL_CELLS)
check_placement -verbose

# parasitics for the timing of make block
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [file join $platform rcx_patterns.rules]
write_spef [file join $out block.spef]

write_db [file join $out block.odb]
write_def [file join $out block.def]
write_verilog [file join $out block.v]
report_design_area
