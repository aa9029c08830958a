# ----------------------------------------------------------------------------
# pdn.tcl   ringless power grid for a small block
# ----------------------------------------------------------------------------
# The platform's grid needs a TopMetal ring and 75.6 um strap pitch, wider
# than this block. The macro reaches the block's supplies on TopMetal1.

# ----------------------------------------------------------------------------
# Global connections
# ----------------------------------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# ----------------------------------------------------------------------------
# Standard cell grid
# ----------------------------------------------------------------------------

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}

add_pdn_stripe  -grid {grid} -layer {Metal1}    -width {0.44} -followpins
add_pdn_stripe  -grid {grid} -layer {TopMetal1} -width {2.20} -pitch {20.0} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
