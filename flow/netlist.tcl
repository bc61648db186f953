# Netlist of one flow database, without the physical-only cells, as the final step writes it

source $::env(FLOW_HOME)/scripts/util.tcl
read_liberty $::env(NETLIST_LIB)
read_db $::env(NETLIST_ODB)
write_verilog $::env(NETLIST_VERILOG) -remove_cells [find_physical_only_masters]
