cosim_demo: macro_job (af_seq inside) in d_cosim, bridged at 1.2 V through kit stdcell buffers
* Shows the plumbing of the whole-macro run: a real 1.2 V clock and reset
* into d_cosim through adc_bridge, the sequencer's pins out through
* dac_bridge and an sg13g2_buf_1 each on a 1.2 V VDD, and a stand-in DO that
* makes the first verify read of every bit fail once, so each bit takes two
* pulses (P = 500 ns, then 2P = 1 us). No macro is in this deck.
*
* Build first: make rtl (build/rtl/macro_job.vvp). ivlng opens sim_args[0]
* relative to ngspice's working folder; $ROOT is replaced by the project's
* root when signoff reads the deck. ngspice itself does not expand $ROOT
* (vvp is asked for "$root/build/..."), so a run by hand needs the absolute
* path put in its place (e.g. sed "s|\$ROOT|$PWD|g" from the project's root)
* or a relative path from the folder ngspice runs in. If the .vvp is not
* found, vvp prints "Unable to open input file" and the logic outputs stay
* at 0: every measure below then fails.
*
* Timing (from the Icarus run of macro_job with the same stimulus): clock
* rising edges at 10 ns + n * 20 ns, reset released at 500 ns; bit n's first
* verify read (RE rise) at 1.79 us + n * 3.12 us, its second at 3.59 us +
* n * 3.12 us. The DO source is high from 3.50 us + n * 3.12 us for 300 ns,
* over each second read only.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

vvdd vdd 0 {vdd}

* ---- into the logic: real edges (200 ps) through 1 kOhm ----
vclk clk_src 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
rclk clk_src clk_a 1k
vrst rst_src 0 pwl(0 0 499.9n 0 500.1n {vdd})
rrst rst_src rst_a 1k
* DO stand-in: one pulse source, high over each bit's second verify read
vdo do_src 0 pulse(0 {vdd} 3.5u 200p 200p 300n 3.12u)
rdo do_src do_a 1k

abin [clk_a rst_a do_a do_a do_a do_a do_a do_a do_a do_a]
+    [d_clk d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0] adc12
.model adc12 adc_bridge(in_low=0.5 in_high=0.7 rise_delay=100p fall_delay=100p)

* ---- the logic: one input vector, one output vector, MSB first ----
* in : clk rst_n do[7:0]
* out: a[3:0] c[2:0] re pgm pp vpp_req strobe finished fail_any err_any
*      fail_cnt[4:0] err_cnt[7:0]
ajob [d_clk d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0]
+    [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe d_fin
+     d_failany d_errany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0
+     d_ec7 d_ec6 d_ec5 d_ec4 d_ec3 d_ec2 d_ec1 d_ec0] job
.model job d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_job.vvp"] delay=100p)

* ---- out of the logic: 1.2 V, 200 ps edges, then a kit buffer per pin ----
about [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe]
+     [a3_d a2_d a1_d a0_d c2_d c1_d c0_d re_d pgm_d pp_d vreq_d strobe_d] dac12
abstat [d_fin d_failany d_errany] [fin failany errany] dac12
.model dac12 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+                       t_rise=200p t_fall=200p)

xba3 a3 a3_d vdd 0 sg13g2_buf_1
xba2 a2 a2_d vdd 0 sg13g2_buf_1
xba1 a1 a1_d vdd 0 sg13g2_buf_1
xba0 a0 a0_d vdd 0 sg13g2_buf_1
xbc2 c2 c2_d vdd 0 sg13g2_buf_1
xbc1 c1 c1_d vdd 0 sg13g2_buf_1
xbc0 c0 c0_d vdd 0 sg13g2_buf_1
xbre re re_d vdd 0 sg13g2_buf_1
xbpgm pgm pgm_d vdd 0 sg13g2_buf_1
xbpp pp pp_d vdd 0 sg13g2_buf_1
xbvreq vpp_req vreq_d vdd 0 sg13g2_buf_1
xbstb strobe strobe_d vdd 0 sg13g2_buf_1

* ---- figures, in seconds ----
* first and second PP width of bit 0 (expect 500 ns and 1000 ns)
.meas tran pp1_w trig v(pp) val=0.6 rise=1 targ v(pp) val=0.6 fall=1
.meas tran pp2_w trig v(pp) val=0.6 rise=2 targ v(pp) val=0.6 fall=2
* mode entry and exit of the first attempt (expect 60 ns, 300 ns, 300 ns)
.meas tran t_pgm_vreq trig v(pgm) val=0.6 rise=1 targ v(vpp_req) val=0.6 rise=1
.meas tran t_vreq_pp trig v(vpp_req) val=0.6 rise=1 targ v(pp) val=0.6 rise=1
.meas tran t_vreq_pgm trig v(vpp_req) val=0.6 fall=1 targ v(pgm) val=0.6 fall=1
* verify read: RE width (expect 40 ns), first RE rise (expect 1.79 us)
.meas tran re_w trig v(re) val=0.6 rise=1 targ v(re) val=0.6 fall=1
.meas tran t_re1 when v(re)=0.6 rise=1
* the retry: second pulse of bit 0 starts after the failed first read
.meas tran t_pp2 when v(pp)=0.6 rise=2
* bit 0 verified after the retry: bit 1 starts, with a first pulse of P again
.meas tran t_pp3 when v(pp)=0.6 rise=3
.meas tran pp3_w trig v(pp) val=0.6 rise=3 targ v(pp) val=0.6 fall=3
* clock edge (at the adc_bridge input, the 47th, at 930 ns) to the buffered
* PP edge: adc_bridge, d_cosim and dac_bridge delays plus the buffer
.meas tran t_clk_pp trig v(clk_a) val=0.6 rise=47 targ v(pp) val=0.6 rise=1
* buffered edge of PP (10-90 %)
.meas tran pp_rise trig v(pp) val=0.12 rise=1 targ v(pp) val=1.08 rise=1

.control
tran 100p 7u
.endc
.end
