* includes a file that does not exist
.include no_such_cells.spice
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end
