# Extract the kit's hs reference cells from the platform GDS into SPICE, with capacitance, in the current folder.
# The kit ships no netlist of its hs cells, so the benches compare against these.
gds readonly true
gds flatten true
gds read $::env(FLOW_HOME)/platforms/sky130hs/gds/sky130_fd_sc_hs.gds

foreach cell {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__inv_2 sky130_fd_sc_hs__xor2_1 sky130_fd_sc_hs__xnor2_1} {
  load $cell
  extract do capacitance
  extract do local
  extract all
  ext2spice lvs
  ext2spice subcircuit top on
  ext2spice cthresh 0
  ext2spice -o $cell.spice
}
quit -noprompt
