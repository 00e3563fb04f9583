* an instance of a subcircuit that is neither defined nor the kit's
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
xu1 d s mystery_cell
.end
