* one bit and no filament beside it
.subckt af_bit f sl wl vpp
xaf sl f sl 0 sg13_lv_nmos w=0.3u l=0.13u
xmp1 f wl vpp vpp sg13_hv_pmos w=10u l=0.45u
.ends
xb0 f0 sl0 wl0 vpp af_bit
.end
