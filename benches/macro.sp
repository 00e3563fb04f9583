adafuse macro: the whole macro programs 16 bits through the sequencer and reads all 128
.option trtol=1
* KLU: 1.7 times faster than the default solver on the whole macro
.option klu
* reltol 1e-3 for this bench alone: its figures are digital, and every analog row is judged
* by its own bench at 1e-4
.option reltol=1e-3
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc

* SUPPLIES
* Start from the operating point with every supply at 0 V: a start with uic found no first
* time point with the XSPICE bridges.
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrbs vrbs 0 pwl(0 0 50n {vrb})
Rrb vrbs vrb 10
Biref 0 iref I = 10u*v(pwr)

* program supply: VPP and VMID follow the buffered VPP_REQ pin, 60 ns time constant
Bfq fq0 0 V = v(vpp_req)/{vdd}
Rfq fq0 fq 1k
Cfq fq 0 60p
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* CLOCK AND RESET
* Cap ngspice's step at 9 ns, under one unit of the logic's time (10 ns): d_cosim cannot
* undo a step in which the logic ran. The clock is digital and never reaches the macro.
* kick toggles 12 ns after each clock edge so that Icarus runs every edge; DO and the
* reset reach the logic through flip-flops clocked 80 ns after each rising edge.
Vosc cntl 0 0.5
aclk cntl d_clk osc_clk
.model osc_clk d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=198
+                    rise_delay=100p fall_delay=100p)
akick cntl d_kick osc_kick
.model osc_kick d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=154.8
+                     rise_delay=100p fall_delay=100p)
aclks cntl d_clks osc_clks
.model osc_clks d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=270
+                     rise_delay=100p fall_delay=100p)

* reset held for more than T_VPP_DOWN + T_PE_OFF + 2 cycles, so every output of af_seq is known
Vrst rst_src 0 pwl(0 0 1199.9n 0 1200.1n {vdd})
Rrst rst_src rst_a 1k
abin [rst_a do7 do6 do5 do4 do3 do2 do1 do0]
+    [a_rst a_do7 a_do6 a_do5 a_do4 a_do3 a_do2 a_do1 a_do0] adc12
.model adc12 adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=100p fall_delay=100p)
afr a_rst d_clks NULL NULL d_rst NULL ffs
af7 a_do7 d_clks NULL NULL d_do7 NULL ffs
af6 a_do6 d_clks NULL NULL d_do6 NULL ffs
af5 a_do5 d_clks NULL NULL d_do5 NULL ffs
af4 a_do4 d_clks NULL NULL d_do4 NULL ffs
af3 a_do3 d_clks NULL NULL d_do3 NULL ffs
af2 a_do2 d_clks NULL NULL d_do2 NULL ffs
af1 a_do1 d_clks NULL NULL d_do1 NULL ffs
af0 a_do0 d_clks NULL NULL d_do0 NULL ffs
.model ffs d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0)

* SEQUENCER
* one input vector, one output vector, MSB first (benches/macro_job.sv)
ajob [d_kick d_clk d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0]
+    [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pe d_pp d_vreq d_strobe d_fin
+     d_failany d_errany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0
+     d_ec7 d_ec6 d_ec5 d_ec4 d_ec3 d_ec2 d_ec1 d_ec0] job
.model job d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_job.vvp"] delay=25n)

* PINS
* 1.2 V, 200 ps edges, then a kit buffer a pin
about [e_a3 e_a2 e_a1 e_a0 e_c2 e_c1 e_c0 e_re e_pgm e_pe e_pp e_vreq e_strobe]
+     [a3_d a2_d a1_d a0_d c2_d c1_d c0_d re_d pgm_d pe_d pp_d vreq_d strobe] dac12
abstat [d_fin d_failany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] [fin failany fc4 fc3 fc2 fc1 fc0] dac12
.model dac12 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+                       t_rise=200p t_fall=200p)

* PIN GUARD
* Delay every pin 20 ns behind the logic and cut the step to about 1 ns from 20 ns before each
* pin edge to 40 ns after it, so that the 9 ns steps of quiet time never meet an edge: the
* first step after such an edge found no convergent point (ff_hot, sf_cold, tt). The pins
* now change 45 to 54 ns after the clock edge, still 26 ns before DO is sampled.
ade_a3 d_a3 e_a3 pindelay
ade_a2 d_a2 e_a2 pindelay
ade_a1 d_a1 e_a1 pindelay
ade_a0 d_a0 e_a0 pindelay
ade_c2 d_c2 e_c2 pindelay
ade_c1 d_c1 e_c1 pindelay
ade_c0 d_c0 e_c0 pindelay
ade_re d_re e_re pindelay
ade_pgm d_pgm e_pgm pindelay
ade_pe d_pe e_pe pindelay
ade_pp d_pp e_pp pindelay
ade_vreq d_vreq e_vreq pindelay
ade_strobe d_strobe e_strobe pindelay
adf_a3 e_a3 f_a3 pinhold
adf_a2 e_a2 f_a2 pinhold
adf_a1 e_a1 f_a1 pinhold
adf_a0 e_a0 f_a0 pinhold
adf_c2 e_c2 f_c2 pinhold
adf_c1 e_c1 f_c1 pinhold
adf_c0 e_c0 f_c0 pinhold
adf_re e_re f_re pinhold
adf_pgm e_pgm f_pgm pinhold
adf_pe e_pe f_pe pinhold
adf_pp e_pp f_pp pinhold
adf_vreq e_vreq f_vreq pinhold
adf_strobe e_strobe f_strobe pinhold
adx_a3 [d_a3 f_a3] x_a3 xor0
adx_a2 [d_a2 f_a2] x_a2 xor0
adx_a1 [d_a1 f_a1] x_a1 xor0
adx_a0 [d_a0 f_a0] x_a0 xor0
adx_c2 [d_c2 f_c2] x_c2 xor0
adx_c1 [d_c1 f_c1] x_c1 xor0
adx_c0 [d_c0 f_c0] x_c0 xor0
adx_re [d_re f_re] x_re xor0
adx_pgm [d_pgm f_pgm] x_pgm xor0
adx_pe [d_pe f_pe] x_pe xor0
adx_pp [d_pp f_pp] x_pp xor0
adx_vreq [d_vreq f_vreq] x_vreq xor0
adx_strobe [d_strobe f_strobe] x_strobe xor0
adchg [x_a3 x_a2 x_a1 x_a0 x_c2 x_c1 x_c0 x_re x_pgm x_pe x_pp x_vreq x_strobe] pin_moving or0
adgw [pin_moving] [gw] dac12
.model pindelay d_buffer(rise_delay=20n fall_delay=20n)
.model pinhold d_buffer(rise_delay=40n fall_delay=40n)
.model xor0 d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model or0 d_or(rise_delay=1e-12 fall_delay=1e-12)
Bpin pg 0 V = v(gw)/{vdd}*sin(1.5708e8*time)
Cpin pg 0 1p
xba3 a3 a3_d vdd 0 sg13g2_buf_1
xba2 a2 a2_d vdd 0 sg13g2_buf_1
xba1 a1 a1_d vdd 0 sg13g2_buf_1
xba0 a0 a0_d vdd 0 sg13g2_buf_1
xbc2 c2 c2_d vdd 0 sg13g2_buf_1
xbc1 c1 c1_d vdd 0 sg13g2_buf_1
xbc0 c0 c0_d vdd 0 sg13g2_buf_1
xbre re re_d vdd 0 sg13g2_buf_1
xbpgm pgm pgm_d vdd 0 sg13g2_buf_1
xbpe pe pe_d vdd 0 sg13g2_buf_1
xbpp pp pp_d vdd 0 sg13g2_buf_1
xbvreq vpp_req vreq_d vdd 0 sg13g2_buf_1

.include benches/step_guard.inc

* MACRO
* every bit intact; bit (3, 3) breaks 35 times slower, so that it needs a second pulse
XDUT a0 a1 a2 a3 c0 c1 c2 re pgm pe pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro
+ t3_3=7u

.control
save v(vdd) v(strobe) v(fin) v(failany) v(fc4) v(fc3) v(fc2) v(fc1) v(fc0) v(do0) v(do1) v(do2) v(do3) v(do4) v(do5) v(do6) v(do7) v(pp) v(vpp) v(pgm) v(re)
stop when v(fin) > 0.6
tran 0.1n 300u 0 9n
let vh = 0.5*v(vdd)[length(time)-1]

* BIT MAP
let bit_errors = 0
let tprev = 0
let k = 1
while k le 16
  let r = k - 1
  let rm = r
  if rm ge 8
    let rm = r - 8
  end
  let ts = 0
  meas tran ts when v(strobe)=$&vh rise=$&k
  if ts > tprev
    let tq = ts + 1n
    set bits = ( )
    foreach c 7 6 5 4 3 2 1 0
      meas tran dv find v(do$c) at=$&tq
      let want = 0
      if $c eq rm
        let want = 1
      end
      let got = 0
      if dv > vh
        let got = 1
      end
      if got ne want
        let bit_errors = bit_errors + 1
      end
      set bits = ( $bits $&got )
    end
    echo bitmap row $&r : $bits
    let tprev = ts
  else
    echo bitmap row $&r : not read
    let bit_errors = bit_errors + 8
  end
  let k = k + 1
end

* PULSES
let pulses = 0
let k = 1
while k le 200
  let tp = -1
  meas tran tp when v(pp)=$&vh rise=$&k
  if tp < 0
    break
  end
  let pulses = k
  let k = k + 1
end

* FAIL COUNT
* "gt", since ">" in a let line is an output redirection
let nl = length(time)-1
let fail_bits = 16*(v(fc4)[nl] gt vh) + 8*(v(fc3)[nl] gt vh) + 4*(v(fc2)[nl] gt vh)
let fail_bits = fail_bits + 2*(v(fc1)[nl] gt vh) + (v(fc0)[nl] gt vh)
let sim_us = time[nl]*1e6
print bit_errors
print fail_bits
print pulses
print sim_us
.endc
.end
