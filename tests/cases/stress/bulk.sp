* hv pmos whose only overstress is well to drain (well 6.6 V, drain 2.5 V)
xmp d g s well sg13_hv_pmos w=2u l=0.45u
.end
