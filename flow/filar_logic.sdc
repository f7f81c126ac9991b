# Sequencer logic constraints

# Ring's highest band-0 frequency at any corner, schematic or drawn vco, in MHz
# (ring bench at tt on the schematic, CI run of `bash .ci/run` on commit b61e8fd, 2026-12-24)
set fb_ring_mhz 829.6

# Clocks
# fb_clk is the ring divided by 9, the lowest ratio of the divider. comp_clk leaves as a
# register output of the ref_in domain and no register inside clocks on it, so the
# comparator's strobe needs no clock here.
set ref_period 20.0
set fb_period [expr {9.0 * 1000.0 / $fb_ring_mhz}]
create_clock -name ref_in -period $ref_period [get_ports ref_in]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Register interface and outputs in the ref_in domain
set interface [get_ports {address* write_data* write_enable}]
set_input_delay -clock ref_in -max 4.0 $interface
set_input_delay -clock ref_in -min 0.5 $interface
set_output_delay -clock ref_in -max 4.0 [all_outputs]
set_output_delay -clock ref_in -min 0.0 [all_outputs]

# Synchroniser first stages
# Each crossing is named by its registers, leaving out the tie cells named after them, and
# a pattern that misses one stops the run, since a lost exception shows only as a failing path.
proc first_stages {pattern count} {
  set registers {}
  foreach register [all_registers -cells] {
    lappend registers [get_full_name $register]
  }
  set cells {}
  foreach cell [get_cells $pattern] {
    if {[lsearch -exact $registers [get_full_name $cell]] >= 0} {
      lappend cells $cell
    }
  }
  if {[llength $cells] != $count} {
    error "$pattern matches [llength $cells] registers, not $count"
  }
  return $cells
}

# The Gray count reaches the ref_in domain only through fb_sync's first stage. Its paths
# keep a bound of one fb_clk period from the fb_clk edge, which holds the bits' skew under
# one count, and lose their hold check between the unrelated clocks.
set gray_first [first_stages {fb_sync.first*} 8]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_clk] -to $gray_first
set_false_path -hold -from [get_clocks fb_clk] -to $gray_first

# comp_out and rst_n are asynchronous. Each keeps a bound of a quarter reference period from
# its port, far above its wire, and loses its hold check. OpenSTA starts no path at a port
# without an input delay, so both get a zero delay on ref_in, which the bound overrides.
set async_bound [expr {$ref_period / 4.0}]
set_input_delay -clock ref_in 0.0 [get_ports {comp_out rst_n}]

# The comparator's output lands only on comp_sync_stage's first stage.
set comp_first [first_stages {comp_sync_stage.first*} 1]
set_max_delay -ignore_clock_latency $async_bound -from [get_ports comp_out] -to $comp_first
set_false_path -hold -from [get_ports comp_out] -to $comp_first

# rst_n clears both registers of the reset synchroniser in each domain, which release it.
set reset_first [first_stages {reset_sync.* fb_counter.reset_sync.*} 4]
set_max_delay -ignore_clock_latency $async_bound -from [get_ports rst_n] -to $reset_first
set_false_path -hold -from [get_ports rst_n] -to $reset_first
