# The routed netlist for LVS. 6_final.v drops the supplies and the physical-only cells
# (taps, fill), but the GDS has both, so write it again from the final database.
read_db $::env(UGFAB_ODB)
write_verilog -include_pwr_gnd $::env(UGFAB_OUT)
