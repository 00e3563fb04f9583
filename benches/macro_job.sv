// Whole-macro job: af_seq programs 16 bits, then the job reads all 16 rows back.

// Keep the unit at 10 ns with no finer precision (af_seq takes this one): ivlng, d_cosim's
// Icarus shim, moves Icarus on in whole units only when an input changes, and reports a
// time reversal when ngspice rejects a step in which the logic ran. The deck's clock
// edges sit 5.1 ns past the grid and it toggles `kick` 12 ns after each, so that Icarus
// runs every edge; outputs leave d_cosim 25 to 34 ns after the edge that made them.
`timescale 10ns / 10ns

module macro_job #(
    parameter integer T_ADDR     = 1,
    parameter integer T_SETUP    = 3,
    parameter integer T_PE       = 1,
    parameter integer T_VPP_UP   = 15,
    parameter integer P          = 25,
    parameter integer T_VPP_DOWN = 15,
    parameter integer T_PE_OFF   = 1,
    parameter integer T_REC      = 2,
    parameter integer T_READ     = 2,
    parameter integer T_RGAP     = 2,
    parameter integer MAX_RETRY  = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] do_i,
    output logic [3:0] a,
    output logic [2:0] c,
    output logic       re,
    output logic       pgm,
    output logic       pe,
    output logic       pp,
    output logic       vpp_req,
    output logic       strobe,
    output logic       finished,
    output logic       fail_any,
    output logic       err_any,
    output logic [4:0] fail_cnt,
    output logic [7:0] err_cnt
);

    // SEQUENCER
    logic       s_start;
    logic [3:0] s_row;
    logic [2:0] s_col;
    logic [3:0] s_a;
    logic [2:0] s_c;
    logic       s_re, s_pgm, s_pe, s_pp, s_vpp_req, s_busy, s_done, s_fail;
    logic [7:0] s_rdata;
    logic [2:0] s_npulse;

    af_seq #(.T_ADDR(T_ADDR), .T_SETUP(T_SETUP), .T_PE(T_PE), .T_VPP_UP(T_VPP_UP), .P(P),
             .T_VPP_DOWN(T_VPP_DOWN), .T_PE_OFF(T_PE_OFF), .T_REC(T_REC), .T_READ(T_READ),
             .MAX_RETRY(MAX_RETRY)) u_seq (
        .clk(clk), .rst_n(rst_n), .start(s_start), .row(s_row), .col(s_col), .dout(do_i),
        .a(s_a), .c(s_c), .re(s_re), .pgm(s_pgm), .pe(s_pe), .pp(s_pp), .vpp_req(s_vpp_req),
        .busy(s_busy), .done(s_done), .fail(s_fail), .rdata(s_rdata), .npulse(s_npulse));

    // JOB
    typedef enum logic [2:0] {
        J_WAITSEQ = 3'd0,   // after reset: wait for the sequencer's orderly exit
        J_START   = 3'd1,   // one-cycle start of bit r
        J_PROG    = 3'd2,   // wait for done or fail of bit r
        J_RSET    = 3'd3,   // a = r, RE low
        J_RON     = 3'd4,   // RE high for T_READ cycles
        J_ROFF    = 3'd5,   // RE low T_RGAP cycles (strobe in the first)
        J_FIN     = 3'd6
    } job_t;

    job_t       st;
    logic [3:0] r;
    logic [3:0] cnt;
    logic       rd_phase;   // pins from the job's read logic, not af_seq
    logic [3:0] rd_a;
    logic       rd_re;

    // expected row data: only bit r mod 8 programmed
    wire  [7:0] expect_row = 8'b1 << r[2:0];

    // count of bits in a row that are not exactly as expected (X counts)
    function automatic logic [3:0] row_errors(input logic [7:0] got, input logic [7:0] exp);
        row_errors = 4'd0;
        for (int i = 0; i < 8; i++)
            if (got[i] !== exp[i]) row_errors = row_errors + 4'd1;
    endfunction

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st       <= J_WAITSEQ;
            r        <= 4'd0;
            cnt      <= 4'd0;
            s_start  <= 1'b0;
            s_row    <= 4'd0;
            s_col    <= 3'd0;
            rd_phase <= 1'b0;
            rd_a     <= 4'd0;
            rd_re    <= 1'b0;
            strobe   <= 1'b0;
            finished <= 1'b0;
            fail_cnt <= 5'd0;
            err_cnt  <= 8'd0;
        end else begin
            s_start <= 1'b0;
            strobe  <= 1'b0;
            case (st)
                J_WAITSEQ: if (!s_busy) st <= J_START;

                J_START: begin
                    s_row   <= r;
                    s_col   <= r[2:0];
                    s_start <= 1'b1;
                    cnt     <= 4'd2;          // start seen, then busy high
                    st      <= J_PROG;
                end

                J_PROG: begin
                    if (cnt != 0) cnt <= cnt - 1'b1;
                    else if (!s_busy && (s_done || s_fail)) begin
                        if (s_fail) fail_cnt <= fail_cnt + 5'd1;
                        if (r == 4'd15) begin
                            r        <= 4'd0;
                            rd_phase <= 1'b1;
                            rd_a     <= 4'd0;
                            cnt      <= 4'(T_RGAP - 1);
                            st       <= J_RSET;
                        end else begin
                            r  <= r + 1'b1;
                            st <= J_START;
                        end
                    end
                end

                J_RSET: begin                 // address settles while RE is low
                    if (cnt != 0) cnt <= cnt - 1'b1;
                    else begin
                        rd_re <= 1'b1;
                        cnt   <= 4'(T_READ - 1);
                        st    <= J_RON;
                    end
                end

                J_RON: begin
                    if (cnt != 0) cnt <= cnt - 1'b1;
                    else begin
                        rd_re   <= 1'b0;
                        strobe  <= 1'b1;
                        err_cnt <= err_cnt + 8'(row_errors(do_i, expect_row));
                        cnt     <= 4'(T_RGAP - 1);
                        st      <= J_ROFF;
                    end
                end

                J_ROFF: begin
                    if (cnt != 0) cnt <= cnt - 1'b1;
                    else if (r == 4'd15) begin
                        finished <= 1'b1;
                        st       <= J_FIN;
                    end else begin
                        r     <= r + 1'b1;
                        rd_a  <= r + 1'b1;
                        cnt   <= 4'(T_RGAP - 1);
                        st    <= J_RSET;
                    end
                end

                J_FIN: ;

                default: st <= J_FIN;
            endcase
        end
    end

    // Pins: af_seq in the program phase, the read logic after it (af_seq is
    // idle then, with pgm, pe, pp and vpp_req low).
    assign a        = rd_phase ? rd_a  : s_a;
    assign c        = rd_phase ? 3'd0  : s_c;
    assign re       = rd_phase ? rd_re : s_re;
    assign pgm      = s_pgm;
    assign pe       = s_pe;
    assign pp       = s_pp;
    assign vpp_req  = s_vpp_req;
    assign fail_any = (fail_cnt != 5'd0);
    assign err_any  = (err_cnt != 8'd0);

endmodule

// ivlng maps the vectors MSB first: din = {kick, clk, rst_n, do[7:0]}, and dout as assigned
// at the end. DO and rst_n reach the logic through flip-flops clocked 80 ns after each
// rising edge, so the logic takes what the pins held 20 ns before the edge.
module macro_job_cosim (
    input  wire [10:0] din,
    output wire [28:0] dout
);
    wire [3:0] a;
    wire [2:0] c;
    wire       re, pgm, pe, pp, vpp_req, strobe, finished, fail_any, err_any;
    wire [4:0] fail_cnt;
    wire [7:0] err_cnt;

    // 10 MHz clock. The first pulse, 5.5 us, is 1.5 times the breakdown time at the lowest
    // oxide voltage of the slow corners (6.22 V); VPP waits 400 ns up and 500 ns down, for a
    // supply of 60 ns time constant. PE waits 200 ns for the source lines (about 50 ns at the
    // slow corner) and PGM 100 ns for the macro's exit chain.
    macro_job #(.T_ADDR(1), .T_SETUP(2), .T_PE(1), .T_VPP_UP(4), .P(55), .T_VPP_DOWN(5),
                .T_PE_OFF(1), .T_REC(1), .T_READ(1), .T_RGAP(1)) u_job (
        .clk(din[9]), .rst_n(din[8]), .do_i(din[7:0]),   // din[10]: the deck's kick
        .a(a), .c(c), .re(re), .pgm(pgm), .pe(pe), .pp(pp), .vpp_req(vpp_req),
        .strobe(strobe), .finished(finished), .fail_any(fail_any), .err_any(err_any),
        .fail_cnt(fail_cnt), .err_cnt(err_cnt));

    assign dout = {a, c, re, pgm, pe, pp, vpp_req, strobe, finished, fail_any, err_any,
                   fail_cnt, err_cnt};
endmodule
