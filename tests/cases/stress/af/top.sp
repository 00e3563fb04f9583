* two rows of two bits, filaments beside the bits at the row level
.subckt af_bit f sl wl vpp
xaf sl f sl 0 sg13_lv_nmos w=0.3u l=0.13u ; the antifuse: gate F, source/drain SL
xmp1 f wl vpp vpp sg13_hv_pmos w=10u l=0.45u
.ends
.subckt af_filament f sl
* bench model stand-in: its latched state is the internal node lat
r1 f sl 1g
c1 lat 0 1f
.ends
.subckt af_row sl0 sl1 vpp wl
xb0 f0 sl0 wl vpp af_bit
xb1 f1 sl1 wl vpp af_bit
xfil0 f0 sl0 af_filament
xfil1 f1 sl1 af_filament
.ends
xr0 sl0 sl1 vpp wl0 af_row
xr1 sl0 sl1 vpp wl1 af_row
* a stdcell-like lv device outside af_bit: ignored
xn1 out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
.end
