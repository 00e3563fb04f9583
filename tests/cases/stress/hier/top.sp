* hierarchy: a net inside a nested instance, ports mapped to the level above
.include sub/cells.spice
.inc "lib_only.spice"
.lib /nowhere/cornerMOShv.lib mos_tt
X2 TOP_P 0 VW outer
xlone vw 0 0 0 sg13_hv_nmos ; a device at the top level, all pairs small
.control
* a control block is skipped, with anything in it
tran 1n 2n
write never.raw
.endc
.end
