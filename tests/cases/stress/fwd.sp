* bulk junction sign: one hv nmos and one hv pmos, nets apart
xmn nd ng ns nb sg13_hv_nmos w=1u l=0.45u
xmp pd pg ps pb sg13_hv_pmos w=1u l=0.45u
.end
