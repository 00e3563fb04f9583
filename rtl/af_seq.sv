// Program-and-verify sequencer of the adafuse antifuse OTP macro.
//
// Each attempt k pulses for P << k cycles, then reads the bit back; after
// MAX_RETRY retries it fails. Every pin output is a flip-flop output.
//
// RESET AND THE ORDERLY EXIT
// A reset that lands while VPP may be high must not release PGM or change
// A/C at once. So every reset edge clears pp, vpp_req, re, done, fail and
// puts the FSM in EXIT; pgm, a and c are held, and cleared only after
// T_VPP_DOWN cycles counted from the first reset edge (the same wait as the
// normal VPP_REQ fall to PGM fall). EXIT continues after rst_n rises.
//
// Why a thermometer and not a counter: the exit time is counted by the
// shift register exit_sr, which shifts in a constant 1 on every reset edge
// and every EXIT cycle and is all-zero outside EXIT. From power-up (all
// registers X) it becomes fully known after T_VPP_DOWN reset edges whatever
// its start value, whereas a counter (cnt - 1 of X) would stay X for ever.
// Outputs that reset sets to constants (pp, vpp_req, re, busy, done, fail,
// rdata) are known after the first reset edge. pgm, a and c hold their old
// value for T_VPP_DOWN cycles, which is what protects a bit when the reset
// comes mid-program; from power-up that old value is X, so they are known
// after T_VPP_DOWN reset edges. No logic can do better: after one reset
// edge a register is either a constant (no hold) or a function of the X
// state. Power-up requirement: hold rst_n low for at least T_VPP_DOWN + 1
// clock cycles; then every output is known in the first cycle after reset.
// A reset during operation may be a single cycle long.

// No `timescale here: the logic is synchronous and has no delays, so it takes the
// time unit of whatever is compiled before it (each bench sets its own; the
// whole-macro run needs a 10 ns precision, see benches/macro_job.sv).

module af_seq #(
    parameter integer T_SETUP    = 3,   // PGM high to VPP_REQ high, cycles
    parameter integer T_VPP_UP   = 15,  // VPP_REQ high to PP high, cycles
    parameter integer P          = 25,  // first pulse width, cycles
    parameter integer T_VPP_DOWN = 15,  // VPP_REQ low to PGM low, cycles
    parameter integer T_REC      = 2,   // PGM low (or RE low) to RE high / next PGM high
    parameter integer T_READ     = 2,   // RE high to DO sample, cycles
    parameter integer MAX_RETRY  = 4    // retries after the first pulse
) (
    input  logic       clk,
    input  logic       rst_n,    // synchronous, active low
    input  logic       start,    // one-cycle request, taken when busy = 0
    input  logic [3:0] row,
    input  logic [2:0] col,
    input  logic [7:0] dout,     // the macro's DO (the addressed row)
    output logic [3:0] a,        // macro A
    output logic [2:0] c,        // macro C
    output logic       re,       // macro RE
    output logic       pgm,      // macro PGM
    output logic       pp,       // macro PP
    output logic       vpp_req,  // request of program-level VPP from the supply
    output logic       busy,
    output logic       done,     // bit read back as 1 (held until next start)
    output logic       fail,     // bit still 0 after 1 + MAX_RETRY pulses (held)
    output logic [7:0] rdata,    // row data of the last verify read
    output logic [2:0] npulse    // pulses given in the last request
);

    // Longest counted wait, and the counter width that holds it.
    localparam integer PMAX = P << MAX_RETRY;
    localparam integer M1   = (PMAX > T_VPP_UP) ? PMAX : T_VPP_UP;
    localparam integer M2   = (M1 > T_SETUP) ? M1 : T_SETUP;
    localparam integer M3   = (M2 > T_READ) ? M2 : T_READ;
    localparam integer M4   = (M3 > T_REC) ? M3 : T_REC;
    localparam integer CMAX = (M4 > T_VPP_DOWN) ? M4 : T_VPP_DOWN;
    localparam integer CW   = $clog2(CMAX + 1);
    localparam integer KW   = $clog2(MAX_RETRY + 1) + 1;

    typedef enum logic [3:0] {
        S_IDLE  = 4'd0,
        S_SETUP = 4'd1,
        S_VUP   = 4'd2,
        S_PULSE = 4'd3,
        S_PPOFF = 4'd4,
        S_VDN   = 4'd5,
        S_REC   = 4'd6,
        S_READ  = 4'd7,
        S_EXIT  = 4'd8
    } state_t;

    state_t              state;
    logic [CW-1:0]       cnt;       // cycles left in the state, minus one
    logic [KW-1:0]       k;         // attempt number, 0 = first pulse
    logic [T_VPP_DOWN-1:0] exit_sr; // thermometer of the orderly exit
    logic                retry;     // REC leads to SETUP (1) or READ (0)

    wire exit_done = exit_sr[T_VPP_DOWN-1];
    wire cnt_zero  = (cnt == '0);

    // Width of pulse k: P * 2^k cycles (loaded as width - 1).
    function automatic logic [CW-1:0] pulse_len(input logic [KW-1:0] kk);
        pulse_len = CW'((P << kk) - 1);
    endfunction

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            // Orderly exit: pp and vpp_req drop at once; pgm, a, c held
            // until T_VPP_DOWN cycles after the first reset edge.
            state   <= S_EXIT;
            pp      <= 1'b0;
            vpp_req <= 1'b0;
            re      <= 1'b0;
            busy    <= 1'b1;
            done    <= 1'b0;
            fail    <= 1'b0;
            rdata   <= 8'h00;
            npulse  <= 3'd0;
            cnt     <= '0;
            k       <= '0;
            retry   <= 1'b0;
            exit_sr <= (exit_sr << 1) | 1'b1;
            pgm     <= exit_done ? 1'b0 : pgm;
            a       <= exit_done ? 4'd0 : a;
            c       <= exit_done ? 3'd0 : c;
        end else begin
            case (state)
                S_EXIT: begin
                    exit_sr <= (exit_sr << 1) | 1'b1;
                    if (exit_done) begin
                        pgm     <= 1'b0;
                        a       <= 4'd0;
                        c       <= 3'd0;
                        busy    <= 1'b0;
                        exit_sr <= '0;
                        state   <= S_IDLE;
                    end
                end

                S_IDLE: begin
                    if (start) begin
                        a      <= row;
                        c      <= col;
                        pgm    <= 1'b1;
                        busy   <= 1'b1;
                        done   <= 1'b0;
                        fail   <= 1'b0;
                        npulse <= 3'd0;
                        k      <= '0;
                        cnt    <= CW'(T_SETUP - 1);
                        state  <= S_SETUP;
                    end
                end

                S_SETUP: begin
                    if (cnt_zero) begin
                        vpp_req <= 1'b1;
                        cnt     <= CW'(T_VPP_UP - 1);
                        state   <= S_VUP;
                    end else cnt <= cnt - 1'b1;
                end

                S_VUP: begin
                    if (cnt_zero) begin
                        pp     <= 1'b1;
                        npulse <= npulse + 3'd1;
                        cnt    <= pulse_len(k);
                        state  <= S_PULSE;
                    end else cnt <= cnt - 1'b1;
                end

                S_PULSE: begin
                    if (cnt_zero) begin
                        pp    <= 1'b0;
                        state <= S_PPOFF;
                    end else cnt <= cnt - 1'b1;
                end

                S_PPOFF: begin
                    vpp_req <= 1'b0;
                    cnt     <= CW'(T_VPP_DOWN - 1);
                    state   <= S_VDN;
                end

                S_VDN: begin
                    if (cnt_zero) begin
                        pgm   <= 1'b0;
                        retry <= 1'b0;
                        cnt   <= CW'(T_REC - 1);
                        state <= S_REC;
                    end else cnt <= cnt - 1'b1;
                end

                S_REC: begin
                    if (cnt_zero) begin
                        if (retry) begin
                            pgm   <= 1'b1;
                            cnt   <= CW'(T_SETUP - 1);
                            state <= S_SETUP;
                        end else begin
                            re    <= 1'b1;
                            cnt   <= CW'(T_READ - 1);
                            state <= S_READ;
                        end
                    end else cnt <= cnt - 1'b1;
                end

                S_READ: begin
                    if (cnt_zero) begin
                        re    <= 1'b0;
                        rdata <= dout;
                        if (dout[c]) begin
                            done  <= 1'b1;
                            busy  <= 1'b0;
                            a     <= 4'd0;
                            c     <= 3'd0;
                            state <= S_IDLE;
                        end else if (k < KW'(MAX_RETRY)) begin
                            k     <= k + 1'b1;
                            retry <= 1'b1;
                            cnt   <= CW'(T_REC - 1);
                            state <= S_REC;
                        end else begin
                            fail  <= 1'b1;
                            busy  <= 1'b0;
                            a     <= 4'd0;
                            c     <= 3'd0;
                            state <= S_IDLE;
                        end
                    end else cnt <= cnt - 1'b1;
                end

                default: begin
                    // Unreachable encodings: leave through the orderly exit.
                    pp      <= 1'b0;
                    vpp_req <= 1'b0;
                    re      <= 1'b0;
                    busy    <= 1'b1;
                    exit_sr <= '0;
                    state   <= S_EXIT;
                end
            endcase
        end
    end

endmodule
