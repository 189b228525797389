# The platform's tapcell.tcl, with our well tap in place of sky130_fd_sc_hd__tapvpwrvgnd_1.
tapcell \
  -distance $::env(UGFAB_TAP_DISTANCE) \
  -tapcell_master $::env(UGFAB_TAP_CELL)
