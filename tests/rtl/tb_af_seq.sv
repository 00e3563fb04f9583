// Self-checking Icarus bench of af_seq (the program-and-verify sequencer).
//
// Around the sequencer sits a behavioural stand-in of the macro and of the
// VPP supply (bench only, never product):
//   - VPP is at program level VPP_RAMP cycles after vpp_req rises and back at
//     read level VPP_RAMP cycles after it falls;
//   - a bit is damaged by one unit per cycle of pp while pgm is high and VPP
//     is at program level, and reads 1 once its damage reaches its tBD
//     (in cycles, set per bit by the test);
//   - DO is unknown (X) for the first T_READ - 1 cycles after RE rises, then
//     the addressed row, held after RE falls (so a sample taken a cycle
//     early reads X and the sequencer retries or shows X).
// Protocol monitors flag: pp outside pgm and program-level VPP, vpp_req
// without pgm, pgm falling while VPP is not back at read level, a/c moving
// while pgm is high, re high while pgm is high, and any X or Z on an output
// once the power-up reset is over.
//
// Tests: one pulse then done; three pulses of P, 2P, 4P then done; a bit
// that never reads 1 gets exactly 5 pulses (P .. 16P) then fail; the mode
// entry and exit waits; a one-cycle and a long reset in the middle of a
// pulse (pp and vpp_req fall at the next edge, pgm/a/c held T_VPP_DOWN
// cycles, then cleared); power-up from X with a reset of T_VPP_DOWN + 1
// cycles (all outputs known) and of one cycle (constant outputs known at
// once, pgm/a/c within T_VPP_DOWN cycles).
// Last line: "N passed, M failed".

`timescale 1ns / 1ps

module tb_af_seq;

    localparam integer T_SETUP    = 3;
    localparam integer T_VPP_UP   = 15;
    localparam integer P          = 25;
    localparam integer T_VPP_DOWN = 15;
    localparam integer T_REC      = 2;
    localparam integer T_READ     = 2;
    localparam integer MAX_RETRY  = 4;
    localparam integer VPP_RAMP   = 10;   // supply ramp, < T_VPP_UP and T_VPP_DOWN
    localparam integer NEVER      = 1000000;

    logic clk = 1'b0;
    always #10 clk = ~clk;                // 20 ns period

    logic       rst_n, start;
    logic [3:0] row;
    logic [2:0] col;
    logic [7:0] dout;
    logic [3:0] a;
    logic [2:0] c;
    logic       re, pgm, pp, vpp_req, busy, done, fail;
    logic [7:0] rdata;
    logic [2:0] npulse;

    af_seq #(.T_SETUP(T_SETUP), .T_VPP_UP(T_VPP_UP), .P(P), .T_VPP_DOWN(T_VPP_DOWN),
             .T_REC(T_REC), .T_READ(T_READ), .MAX_RETRY(MAX_RETRY)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .row(row), .col(col), .dout(dout),
        .a(a), .c(c), .re(re), .pgm(pgm), .pp(pp), .vpp_req(vpp_req),
        .busy(busy), .done(done), .fail(fail), .rdata(rdata), .npulse(npulse));

    // A second sequencer with a one-cycle power-up reset (X test only).
    logic       rst1_n;
    logic [3:0] a1;
    logic [2:0] c1;
    logic       re1, pgm1, pp1, vpp_req1, busy1, done1, fail1;
    logic [7:0] rdata1;
    logic [2:0] npulse1;
    af_seq #(.T_SETUP(T_SETUP), .T_VPP_UP(T_VPP_UP), .P(P), .T_VPP_DOWN(T_VPP_DOWN),
             .T_REC(T_REC), .T_READ(T_READ), .MAX_RETRY(MAX_RETRY)) dut1 (
        .clk(clk), .rst_n(rst1_n), .start(1'b0), .row(4'd0), .col(3'd0), .dout(8'h00),
        .a(a1), .c(c1), .re(re1), .pgm(pgm1), .pp(pp1), .vpp_req(vpp_req1),
        .busy(busy1), .done(done1), .fail(fail1), .rdata(rdata1), .npulse(npulse1));

    // Icarus 13 returns 1 from $isunknown of a concatenation even when every
    // bit is known, so unknown bits are found with a reduction XOR instead.
    function automatic bit has_x(input logic [63:0] v);
        return (^v) === 1'bx;
    endfunction

    integer passed = 0, failed = 0;
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS  %s", what);
        end else begin
            failed++;
            $display("FAIL  %s  (t = %0t)", what, $time);
        end
    endtask

    // MACRO AND SUPPLY STAND-IN
    integer tbd   [0:15][0:7];
    integer damage[0:15][0:7];
    logic [7:0] mem [0:15];
    integer vpp_cnt;          // cycles since vpp_req changed
    logic   vpp_prog;         // VPP at program level
    logic   vpp_read;         // VPP back at read level
    integer re_age;

    integer viol = 0;         // protocol violations seen by the monitors
    integer xseen = 0;        // cycles with an unknown output after reset
    logic   xwatch = 1'b0;    // X monitor armed

    // pulse-width log
    integer widths[0:15];
    integer nw, curw;

    logic [3:0] a_q;
    logic [2:0] c_q;
    logic       pgm_q, vpp_req_q;

    initial begin
        for (int r = 0; r < 16; r++) begin
            mem[r] = 8'h00;
            for (int b = 0; b < 8; b++) begin
                tbd[r][b] = NEVER;
                damage[r][b] = 0;
            end
        end
        vpp_cnt = 0; vpp_prog = 1'b0; vpp_read = 1'b1; re_age = 0;
        nw = 0; curw = 0;
        dout = 8'h00;
    end

    // All stand-in state moves at the falling edge, away from the DUT's
    // sampling edge.
    always @(negedge clk) begin
        // supply
        if (vpp_req !== vpp_req_q) vpp_cnt = 0; else vpp_cnt = vpp_cnt + 1;
        if (vpp_req === 1'b1) begin
            vpp_read = 1'b0;
            vpp_prog = (vpp_cnt >= VPP_RAMP - 1);
        end else begin
            vpp_prog = 1'b0;
            if (vpp_cnt >= VPP_RAMP - 1) vpp_read = 1'b1;
        end
        // protocol monitors (only with known outputs and reset released)
        if (xwatch) begin
            if (pp === 1'b1 && !(pgm === 1'b1 && vpp_prog)) begin
                viol++; $display("VIOL  pp high without pgm and program-level VPP at %0t", $time);
            end
            if (vpp_req === 1'b1 && pgm !== 1'b1) begin
                viol++; $display("VIOL  vpp_req high with pgm low at %0t", $time);
            end
            if (pgm_q === 1'b1 && pgm === 1'b0 && !vpp_read) begin
                viol++; $display("VIOL  pgm fell before VPP was back at read level at %0t", $time);
            end
            if (pgm_q === 1'b1 && pgm === 1'b1 && (a !== a_q || c !== c_q)) begin
                viol++; $display("VIOL  a/c moved while pgm high at %0t", $time);
            end
            if (re === 1'b1 && pgm !== 1'b0) begin
                viol++; $display("VIOL  re high while pgm high at %0t", $time);
            end
            if (has_x({a, c, re, pgm, pp, vpp_req, busy, done, fail, rdata, npulse})) begin
                xseen++; $display("XOUT  unknown output at %0t", $time);
            end
        end
        // damage and breakdown
        if (pp === 1'b1 && pgm === 1'b1 && vpp_prog) begin
            damage[a][c] = damage[a][c] + 1;
            if (damage[a][c] >= tbd[a][c]) mem[a][c] = 1'b1;
        end
        // pulse widths
        if (pp === 1'b1) curw = curw + 1;
        else if (curw > 0) begin
            if (nw < 16) widths[nw] = curw;
            nw = nw + 1;
            curw = 0;
        end
        // read: DO unknown for T_READ - 1 cycles after RE rises, then valid, held
        if (re === 1'b1) begin
            re_age = re_age + 1;
            dout = (re_age >= T_READ) ? mem[a] : 8'hxx;
        end else re_age = 0;
        a_q = a; c_q = c; pgm_q = pgm; vpp_req_q = vpp_req;
    end

    // ---------------- helpers ----------------
    task automatic clear_log();
        nw = 0; curw = 0;
    endtask

    task automatic request(input [3:0] r, input [2:0] cc);
        @(negedge clk);
        row = r; col = cc; start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // Wait for the end of a request; returns 0 on time-out.
    task automatic wait_end(output bit ok);
        ok = 1'b0;
        for (int i = 0; i < 5000; i++) begin
            @(negedge clk);
            if (busy === 1'b0 && (done === 1'b1 || fail === 1'b1)) begin
                ok = 1'b1;
                break;
            end
        end
    endtask

    function automatic string wlist();
        string s = "";
        for (int i = 0; i < nw && i < 16; i++) s = {s, $sformatf(" %0d", widths[i])};
        return s;
    endfunction

    // ---------------- mode entry and exit timing of one attempt ----------------
    // Cycle stamps of the pin edges, taken at the falling edge after each
    // rising clock edge.
    integer cyc = 0;
    integer t_pgm_up, t_vreq_up, t_pp_up, t_pp_dn, t_vreq_dn, t_pgm_dn, t_re_up, t_re_dn;
    logic pgm_s, vreq_s, pp_s, re_s;
    always @(negedge clk) begin
        cyc = cyc + 1;
        if (pgm === 1'b1 && pgm_s !== 1'b1) t_pgm_up = cyc;
        if (pgm === 1'b0 && pgm_s === 1'b1) t_pgm_dn = cyc;
        if (vpp_req === 1'b1 && vreq_s !== 1'b1) t_vreq_up = cyc;
        if (vpp_req === 1'b0 && vreq_s === 1'b1) t_vreq_dn = cyc;
        if (pp === 1'b1 && pp_s !== 1'b1) t_pp_up = cyc;
        if (pp === 1'b0 && pp_s === 1'b1) t_pp_dn = cyc;
        if (re === 1'b1 && re_s !== 1'b1) t_re_up = cyc;
        if (re === 1'b0 && re_s === 1'b1) t_re_dn = cyc;
        pgm_s = pgm; vreq_s = vpp_req; pp_s = pp; re_s = re;
    end

    // ---------------- the tests ----------------
    initial begin
        bit ok;
        integer n_hold;
        bit held_ok;

        start = 1'b0; row = 4'd0; col = 3'd0;
        rst_n = 1'b0; rst1_n = 1'b0;

        // Power-up from X: first reset edge.
        @(posedge clk); #1;
        check(!has_x({pp, vpp_req, re, busy, done, fail, rdata, npulse}),
              "power-up: pp, vpp_req, re, busy, done, fail, rdata, npulse known after the first reset edge");
        check(!has_x({pp1, vpp_req1, re1, busy1, done1, fail1, rdata1, npulse1}),
              "power-up, 1-cycle reset: constant outputs known after the reset edge");
        rst1_n = 1'b1;   // dut1: one reset edge only
        // Reset of T_VPP_DOWN + 1 cycles in all.
        repeat (T_VPP_DOWN) @(posedge clk);
        #1;
        check(!has_x({a, c, re, pgm, pp, vpp_req, busy, done, fail, rdata, npulse}),
              "power-up: every output known after T_VPP_DOWN+1 reset edges");
        check(!has_x({a1, c1, re1, pgm1, pp1, vpp_req1, busy1, done1, fail1, rdata1, npulse1}),
              "power-up, 1-cycle reset: every output known T_VPP_DOWN cycles after it");
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        xwatch = 1'b1;   // from here on no output may be unknown
        check(pgm === 1'b0 && pp === 1'b0 && vpp_req === 1'b0 && re === 1'b0 && a === 4'd0 && c === 3'd0,
              "after reset: pins at 0");
        repeat (3) @(negedge clk);
        check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "after reset: idle, no done, no fail");

        // Test 1: programs on the first pulse.
        tbd[3][5] = P;
        clear_log();
        request(4'd3, 3'd5);
        wait_end(ok);
        check(ok, "T1: request ends");
        check(done === 1'b1 && fail === 1'b0, "T1: done, no fail");
        check(nw == 1 && widths[0] == P, $sformatf("T1: one pulse of P=%0d (got %0d:%s)", P, nw, wlist()));
        check(npulse === 3'd1, "T1: npulse = 1");
        check(rdata === 8'b0010_0000, $sformatf("T1: rdata = row 3 (got %b)", rdata));
        // mode entry and exit waits of that attempt
        check(t_vreq_up - t_pgm_up == T_SETUP, $sformatf("T1: pgm to vpp_req = T_SETUP (%0d)", t_vreq_up - t_pgm_up));
        check(t_pp_up - t_vreq_up == T_VPP_UP, $sformatf("T1: vpp_req to pp = T_VPP_UP (%0d)", t_pp_up - t_vreq_up));
        check(t_vreq_dn - t_pp_dn == 1, $sformatf("T1: pp low one cycle before vpp_req low (%0d)", t_vreq_dn - t_pp_dn));
        check(t_pgm_dn - t_vreq_dn == T_VPP_DOWN, $sformatf("T1: vpp_req low to pgm low = T_VPP_DOWN (%0d)", t_pgm_dn - t_vreq_dn));
        check(t_re_up - t_pgm_dn == T_REC, $sformatf("T1: pgm low to re high = T_REC (%0d)", t_re_up - t_pgm_dn));
        check(t_re_dn - t_re_up == T_READ, $sformatf("T1: re high for T_READ (%0d)", t_re_dn - t_re_up));
        repeat (5) @(negedge clk);
        check(done === 1'b1 && busy === 1'b0, "T1: done held while idle");

        // Test 2: needs three pulses (tBD 5P: P + 2P < 5P <= P + 2P + 4P).
        tbd[6][2] = 5 * P;
        clear_log();
        request(4'd6, 3'd2);
        @(negedge clk);
        check(done === 1'b0, "T2: done cleared by the new request");
        wait_end(ok);
        check(ok, "T2: request ends");
        check(done === 1'b1 && fail === 1'b0, "T2: done, no fail");
        check(nw == 3 && widths[0] == P && widths[1] == 2 * P && widths[2] == 4 * P,
              $sformatf("T2: pulses P, 2P, 4P in that order (got %0d:%s)", nw, wlist()));
        check(npulse === 3'd3, "T2: npulse = 3");

        // Test 3: never reads 1.
        clear_log();
        request(4'd9, 3'd7);
        wait_end(ok);
        check(ok, "T3: request ends");
        check(fail === 1'b1 && done === 1'b0, "T3: fail, no done");
        check(nw == 5 && widths[0] == P && widths[1] == 2 * P && widths[2] == 4 * P &&
              widths[3] == 8 * P && widths[4] == 16 * P,
              $sformatf("T3: exactly 5 pulses P, 2P, 4P, 8P, 16P (got %0d:%s)", nw, wlist()));
        repeat (40) @(negedge clk);
        check(nw == 5 && pgm === 1'b0 && fail === 1'b1, "T3: no pulse after fail, fail held");

        // Test 4: one-cycle reset in the middle of a pulse.
        clear_log();
        request(4'd12, 3'd1);
        wait (pp === 1'b1);
        repeat (10) @(negedge clk);
        rst_n = 1'b0;
        @(posedge clk); #1;
        rst_n = 1'b1;
        check(pp === 1'b0 && vpp_req === 1'b0, "T4: pp and vpp_req low in the cycle after the reset edge");
        check(pgm === 1'b1 && a === 4'd12 && c === 3'd1, "T4: pgm, a, c held after the reset edge");
        n_hold = 1; held_ok = 1'b1;
        while (pgm === 1'b1 && n_hold < 100) begin
            @(posedge clk); #1;
            if (pgm === 1'b1) begin
                n_hold++;
                if (a !== 4'd12 || c !== 3'd1 || pp !== 1'b0 || vpp_req !== 1'b0) held_ok = 1'b0;
            end
        end
        check(n_hold == T_VPP_DOWN, $sformatf("T4: pgm held T_VPP_DOWN = %0d cycles after reset (got %0d)", T_VPP_DOWN, n_hold));
        check(held_ok, "T4: a, c held and pp, vpp_req low through the exit");
        check(a === 4'd0 && c === 3'd0 && pgm === 1'b0, "T4: pgm, a, c cleared together at the end of the exit");
        repeat (2) @(negedge clk);
        check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "T4: idle after the exit");
        check(nw == 1, "T4: no further pulse after the reset");

        // Test 5: long reset (40 cycles) in the middle of a pulse.
        clear_log();
        request(4'd14, 3'd6);
        wait (pp === 1'b1);
        repeat (5) @(negedge clk);
        rst_n = 1'b0;
        @(posedge clk); #1;
        check(pp === 1'b0 && vpp_req === 1'b0 && pgm === 1'b1 && a === 4'd14 && c === 3'd6,
              "T5: long reset: pp, vpp_req low at once, pgm/a/c held");
        n_hold = 1;
        while (pgm === 1'b1 && n_hold < 100) begin
            @(posedge clk); #1;
            if (pgm === 1'b1) n_hold++;
        end
        check(n_hold == T_VPP_DOWN, $sformatf("T5: pgm cleared T_VPP_DOWN cycles after the first reset edge while reset is held (got %0d)", n_hold));
        check(a === 4'd0 && c === 3'd0, "T5: a, c cleared with pgm");
        repeat (20) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(busy === 1'b0 && pgm === 1'b0, "T5: idle after release");

        // Test 6: a new request after the resets still works (bit 14/6 is
        // partly damaged; give it a tBD that one more first pulse completes).
        tbd[14][6] = damage[14][6] + P;
        clear_log();
        request(4'd14, 3'd6);
        wait_end(ok);
        check(ok && done === 1'b1 && nw == 1 && widths[0] == P, "T6: request after reset programs with one pulse P");

        // Protocol and X monitors over the whole run.
        check(viol == 0, $sformatf("monitors: no protocol violation (%0d)", viol));
        check(xseen == 0, $sformatf("monitors: no unknown output after reset (%0d cycles)", xseen));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    // Overall guard.
    initial begin
        #5ms;
        $display("FAIL  time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
