adafuse macro: the whole macro programs 16 bits through the sequencer and reads all 128
* The sequencer af_seq (inside the bench logic macro_job, rtl/af_seq.sv and
* benches/macro_job.sv) runs in d_cosim (Icarus). After reset it programs bit
* (r, r mod 8) of each row r with program-and-verify (pulse, read back, up to four
* retries of doubling width), then reads rows 0..15 one after another. The deck
* samples DO at each read strobe and counts the bits that differ from the pattern
* (row r: only bit r mod 8 set). A row that is never read counts 8 wrong bits.
* Figures: bit_errors; fail_bits (bits the sequencer flagged FAIL); sim_us.
*
* Logic pins: 1.2 V (the corner's vdd) from dac_bridge through a kit sg13g2_buf_1
* each, 200 ps edges. DO: each loads one kit sg13g2_inv_1 input and goes back to the
* logic through adc_bridge. Clock: a 10 MHz digital oscillator inside the logic's domain.
* Program supply (bench, outside the IP): VPP and VMID follow VPP_REQ with a first
* order ramp (60 ns time constant): read level VPP = VMID = vread; program level
* VPP = vpp_prog, VMID = vmid_ratio * vpp_prog; 1 ohm source resistance.
* VRB = vrb straight from its source (with 1 ohm in series the run found no first time
* point); IREF: 10 uA into the pin.
* Build first: make rtl (build/rtl/macro_job.vvp).
* KLU: 1.7 times faster than the default solver on the whole macro (60 ns of the access deck)
* trtol = 1: a long step over a self-timed event diverges in the kit's PSP models
.option trtol=1
.option klu
* reltol 1e-3 for this bench alone (the project's is 1e-4): its figures are digital (the
* bit map and the fail count). At tt the whole macro ran eight programs (14.9 us) before
* it stopped at 1e-3, against one (1.8 us) at 1e-4 (docs/failures.md, item 16). Every
* analog row is judged by its own bench at 1e-4.
.option reltol=1e-3
.include cells/af_row.spice
.include cells/af_array.spice
.include cells/af_macro.spice
.include benches/do_load.inc

* power-up: every supply ramps from 0 over 50 ns; the run starts from the operating point
* with every supply at 0 V (trivial, and it gives the XSPICE bridges and the logic a
* consistent first state: a start with uic found no convergent first time point), so
* latches take their state in the transient
Vpwr pwr 0 pwl(0 0 50n 1)
Vvdd vdd 0 pwl(0 0 50n {vdd})
Vrb vrb 0 pwl(0 0 50n {vrb})
Biref 0 iref I = 10u*v(pwr)
* program supply: f = 0 (read) .. 1 (program), from the buffered VPP_REQ pin
Bfq fq0 0 V = v(vpp_req)/{vdd}
Rfq fq0 fq 1k
Cfq fq 0 60p
Bvpp vpps 0 V = {vread}*v(pwr) + ({vpp_prog} - {vread})*v(fq)
Rvpp vpps vpp 1
Bvmid vmids 0 V = {vread}*v(pwr) + ({vmid_ratio}*{vpp_prog} - {vread})*v(fq)
Rvmid vmids vmid 1

* ---- clock and reset of the logic ----
* The sequencer's 10 MHz clock is a digital oscillator: it runs only inside the logic
* (it never reaches the macro, whose every pin gets real edges from a stdcell buffer),
* so its edges cost the analog solver nothing. Rising edges at 95.1 ns + k * 100 ns,
* 5.1 ns past the 10 ns grid of the logic's time unit (benches/macro_job.sv explains
* the timing). d_cosim cannot undo a time step: ngspice's step is capped at 9 ns (the
* tran line), under one unit of the logic's time, so a step that ngspice rejects after
* the logic has run never takes it back by more than one unit. kick toggles 12 ns
* after each clock edge so that the logic runs each edge. DO (each pin through
* adc_bridge) and the reset reach the logic through XSPICE flip-flops clocked 80 ns
* after each rising edge (clks). Reset: real edge through 1 kOhm.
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
Vrst rst_src 0 pwl(0 0 499.9n 0 500.1n {vdd})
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

* ---- the logic: one input vector, one output vector, MSB first (see macro_job.sv) ----
ajob [d_kick d_clk d_rst d_do7 d_do6 d_do5 d_do4 d_do3 d_do2 d_do1 d_do0]
+    [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe d_fin
+     d_failany d_errany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0
+     d_ec7 d_ec6 d_ec5 d_ec4 d_ec3 d_ec2 d_ec1 d_ec0] job
.model job d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/macro_job.vvp"] delay=25n)
* Guard: the logic's outputs reach the analog side 25 to 34 ns after a rising clock
* edge. Arriving at them with a long time step left ngspice with no convergent step
* right after the output edges (docs/failures.md, item 16); this source's corners
* (24 and 34 ns after each rising edge) make ngspice shorten its step before them.
* It drives only its own resistor.
Vgrd grd 0 pulse(0 1 119.1n 0.1n 0.1n 10n 100n)
Rgrd grd 0 1meg

* ---- out of the logic: 1.2 V, 200 ps edges, then a kit buffer per macro pin ----
about [d_a3 d_a2 d_a1 d_a0 d_c2 d_c1 d_c0 d_re d_pgm d_pp d_vreq d_strobe]
+     [a3_d a2_d a1_d a0_d c2_d c1_d c0_d re_d pgm_d pp_d vreq_d strobe] dac12
abstat [d_fin d_failany d_fc4 d_fc3 d_fc2 d_fc1 d_fc0] [fin failany fc4 fc3 fc2 fc1 fc0] dac12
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

* ---- the macro, every bit intact at the start ----
XDUT a0 a1 a2 a3 c0 c1 c2 re pgm pp do0 do1 do2 do3 do4 do5 do6 do7 vdd vpp vmid vrb iref 0 af_macro

.control
save v(vdd) v(strobe) v(fin) v(failany) v(fc4) v(fc3) v(fc2) v(fc1) v(fc0) v(do0) v(do1) v(do2) v(do3) v(do4) v(do5) v(do6) v(do7) v(pp) v(vpp) v(pgm) v(re)
stop when v(fin) > 0.6
tran 0.1n 150u 0 9n
let vh = 0.5*v(vdd)[length(time)-1]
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
let tend = time[length(time)-1]
let sim_us = tend*1e6
* fail count: the logic's 5-bit count at the last time point ("gt", since ">" in a
* let line is an output redirection)
let nl = length(time)-1
let fail_bits = 16*(v(fc4)[nl] gt vh) + 8*(v(fc3)[nl] gt vh) + 4*(v(fc2)[nl] gt vh)
let fail_bits = fail_bits + 2*(v(fc1)[nl] gt vh) + (v(fc0)[nl] gt vh)
print bit_errors
print fail_bits
print sim_us
.endc
.end
