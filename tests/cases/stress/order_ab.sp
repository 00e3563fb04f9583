* two hv nmos, xma first; the test puts 3.1 V on one and 3.4 V on the other
xma da 0 0 0 sg13_hv_nmos w=1u l=0.45u
xmb db 0 0 0 sg13_hv_nmos w=1u l=0.45u
.end
