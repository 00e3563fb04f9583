* the same two hv nmos as order_ab, xmb first
xmb db 0 0 0 sg13_hv_nmos w=1u l=0.45u
xma da 0 0 0 sg13_hv_nmos w=1u l=0.45u
.end
