# RTL build of the sequencer and the whole-macro job (merged into the Makefile).
# build/rtl/macro_job.vvp is what benches load through d_cosim
# (sim_args=["$ROOT/build/rtl/macro_job.vvp"]); its only root module is
# macro_job_cosim, as ivlng takes the first top-level module's ports.
# Each bench file goes first: af_seq has no `timescale of its own and takes the
# bench's.
IVERILOG ?= iverilog
VVP      ?= vvp
RTL_SRC  := rtl/af_seq.sv
JOB_SRC  := benches/macro_job.sv

.PHONY: rtl rtl-test

rtl: build/rtl/macro_job.vvp

build/rtl/macro_job.vvp: $(RTL_SRC) $(JOB_SRC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s macro_job_cosim -o $@ $(JOB_SRC) $(RTL_SRC)

# The sequencer's self-checking bench; its last line is "N passed, M failed".
build/rtl/tb_af_seq.vvp: $(RTL_SRC) tests/rtl/tb_af_seq.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s tb_af_seq -o $@ tests/rtl/tb_af_seq.sv $(RTL_SRC)

rtl-test: build/rtl/tb_af_seq.vvp
	$(VVP) -n $< | tee build/rtl/tb_af_seq.log
	@tail -n 1 build/rtl/tb_af_seq.log | grep -q ' 0 failed$$'
