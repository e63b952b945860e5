read_db $::env(ISO_CFG_RESULTS)/6_final.odb
write_cdl -masters $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl $::env(ISO_CFG_NETLIST)
