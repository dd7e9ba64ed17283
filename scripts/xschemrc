# ----------------------------------------------------------------------------
# xschemrc   SKY130 libraries, top schematic netlisted as subcircuit
# ----------------------------------------------------------------------------
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
set top_is_subckt 1
