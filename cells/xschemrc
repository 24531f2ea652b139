source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# The kit's rc makes every run listen on a TCP port for bespice, which a batch netlist does not need.
set bespice_listen_port {}

# top level as .subckt
set top_is_subckt 1
