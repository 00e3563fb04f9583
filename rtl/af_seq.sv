// Program-and-verify sequencer of the adafuse antifuse OTP macro.

// No `timescale: the logic takes the unit of the bench compiled before it.

module af_seq #(
    parameter integer T_ADDR     = 1,   // A, C set to PGM high, cycles >= 1
    parameter integer T_SETUP    = 3,   // PGM high to PE high (source lines up)
    parameter integer T_PE       = 1,   // PE high to VPP_REQ high, >= 1
    parameter integer T_VPP_UP   = 15,  // VPP_REQ high to PP high
    parameter integer P          = 25,  // first pulse width
    parameter integer T_VPP_DOWN = 15,  // VPP_REQ low to PE low
    parameter integer T_PE_OFF   = 1,   // PE low to PGM low (macro exit chain), >= 1
    parameter integer T_REC      = 2,   // PGM low or RE low to RE high or PGM high
    parameter integer T_READ     = 2,   // RE high to DO sample
    parameter integer MAX_RETRY  = 4    // retries after the first pulse
) (
    input  logic       clk,
    input  logic       rst_n,    // synchronous, active low
    input  logic       start,    // one-cycle request, taken when busy = 0
    input  logic [3:0] row,
    input  logic [2:0] col,
    input  logic [7:0] dout,     // macro DO
    output logic [3:0] a,
    output logic [2:0] c,
    output logic       re,
    output logic       pgm,
    output logic       pe,
    output logic       pp,
    output logic       vpp_req,
    output logic       busy,
    output logic       done,     // held until the next start
    output logic       fail,     // held until the next start
    output logic [7:0] rdata,    // last verify read
    output logic [2:0] npulse    // pulses of the last request
);

    // Hold rst_n low T_EXIT + 1 cycles at power-up to make every output known.
    localparam integer T_EXIT = T_VPP_DOWN + T_PE_OFF + 1;

    localparam integer PMAX = P << MAX_RETRY;
    localparam integer M1   = (PMAX > T_VPP_UP) ? PMAX : T_VPP_UP;
    localparam integer M2   = (M1 > T_SETUP) ? M1 : T_SETUP;
    localparam integer M3   = (M2 > T_READ) ? M2 : T_READ;
    localparam integer M4   = (M3 > T_REC) ? M3 : T_REC;
    localparam integer M5   = (M4 > T_VPP_DOWN) ? M4 : T_VPP_DOWN;
    localparam integer M6   = (M5 > T_ADDR) ? M5 : T_ADDR;
    localparam integer M7   = (M6 > T_PE) ? M6 : T_PE;
    localparam integer CMAX = (M7 > T_PE_OFF) ? M7 : T_PE_OFF;
    localparam integer CW   = $clog2(CMAX + 1);
    localparam integer KW   = $clog2(MAX_RETRY + 1) + 1;

    if (T_ADDR < 1 || T_SETUP < 1 || T_PE < 1 || T_VPP_UP < 1 || P < 1 ||
        T_VPP_DOWN < 1 || T_PE_OFF < 1 || T_REC < 1 || T_READ < 1) begin : bad_wait
        $error("af_seq: every wait must be at least one cycle");
    end

    typedef enum logic [3:0] {
        S_IDLE  = 4'd0,
        S_ADDR  = 4'd1,
        S_SETUP = 4'd2,
        S_PE    = 4'd3,
        S_VUP   = 4'd4,
        S_PULSE = 4'd5,
        S_PPOFF = 4'd6,
        S_VDN   = 4'd7,
        S_PEOFF = 4'd8,
        S_REC   = 4'd9,
        S_READ  = 4'd10,
        S_EXIT  = 4'd11
    } state_t;

    state_t            state;
    logic [CW-1:0]     cnt;       // cycles left in the state, minus one
    logic [KW-1:0]     k;         // attempt, 0 = first pulse
    logic              retry;     // REC leads to PGM high (1) or RE high (0)
    logic [T_EXIT-1:0] exit_sr;

    // Count the exit with a thermometer, not a counter: shifting in 1 makes it
    // known after T_EXIT edges from X, where cnt - 1 of X stays X.
    wire exit_pe  = exit_sr[T_VPP_DOWN-1];
    wire exit_pgm = exit_sr[T_VPP_DOWN+T_PE_OFF-1];
    wire exit_ac  = exit_sr[T_EXIT-1];
    wire cnt_zero = (cnt == '0);
    wire exiting  = !rst_n || state == S_EXIT;

    function automatic logic [CW-1:0] pulse_len(input logic [KW-1:0] kk);
        pulse_len = CW'((P << kk) - 1);
    endfunction

    always_ff @(posedge clk) begin
        // Hold PE, PGM, A and C through the exit until their bit of exit_sr
        // is set: a reset may land with VPP at program level.
        if (exiting) begin
            exit_sr <= {exit_sr[T_EXIT-2:0], 1'b1};
            if (exit_pe)  pe  <= 1'b0;
            if (exit_pgm) pgm <= 1'b0;
            if (exit_ac) begin
                a <= 4'd0;
                c <= 3'd0;
            end
        end

        if (!rst_n) begin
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
        end else begin
            case (state)
                S_EXIT: begin
                    if (exit_ac) begin
                        busy    <= 1'b0;
                        exit_sr <= '0;
                        state   <= S_IDLE;
                    end
                end

                S_IDLE: begin
                    if (start) begin
                        a      <= row;
                        c      <= col;
                        busy   <= 1'b1;
                        done   <= 1'b0;
                        fail   <= 1'b0;
                        npulse <= 3'd0;
                        k      <= '0;
                        cnt    <= CW'(T_ADDR - 1);
                        state  <= S_ADDR;
                    end
                end

                S_ADDR: begin
                    if (cnt_zero) begin
                        pgm   <= 1'b1;
                        cnt   <= CW'(T_SETUP - 1);
                        state <= S_SETUP;
                    end else cnt <= cnt - 1'b1;
                end

                S_SETUP: begin
                    if (cnt_zero) begin
                        pe    <= 1'b1;
                        cnt   <= CW'(T_PE - 1);
                        state <= S_PE;
                    end else cnt <= cnt - 1'b1;
                end

                S_PE: begin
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
                        pe    <= 1'b0;
                        cnt   <= CW'(T_PE_OFF - 1);
                        state <= S_PEOFF;
                    end else cnt <= cnt - 1'b1;
                end

                S_PEOFF: begin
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

                // unreachable encodings leave through the exit
                default: begin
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
