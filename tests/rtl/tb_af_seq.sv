// Self-checking bench of af_seq against a stand-in of the macro and the VPP supply.

`timescale 1ns / 1ps

module tb_af_seq;

    localparam integer T_ADDR     = 2;
    localparam integer T_SETUP    = 3;
    localparam integer T_PE       = 2;
    localparam integer T_VPP_UP   = 15;
    localparam integer P          = 25;
    localparam integer T_VPP_DOWN = 15;
    localparam integer T_PE_OFF   = 3;
    localparam integer T_REC      = 2;
    localparam integer T_READ     = 2;
    localparam integer MAX_RETRY  = 4;
    localparam integer T_EXIT     = T_VPP_DOWN + T_PE_OFF + 1;
    localparam integer VPP_RAMP   = 10;   // under T_VPP_UP and T_VPP_DOWN
    localparam integer NEVER      = 1000000;

    logic clk = 1'b0;
    always #10 clk = ~clk;

    // DUT
    logic       rst_n, start;
    logic [3:0] row;
    logic [2:0] col;
    logic [7:0] dout;
    logic [3:0] a;
    logic [2:0] c;
    logic       re, pgm, pe, pp, vpp_req, busy, done, fail;
    logic [7:0] rdata;
    logic [2:0] npulse;

    af_seq #(.T_ADDR(T_ADDR), .T_SETUP(T_SETUP), .T_PE(T_PE), .T_VPP_UP(T_VPP_UP), .P(P),
             .T_VPP_DOWN(T_VPP_DOWN), .T_PE_OFF(T_PE_OFF), .T_REC(T_REC), .T_READ(T_READ),
             .MAX_RETRY(MAX_RETRY)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .row(row), .col(col), .dout(dout),
        .a(a), .c(c), .re(re), .pgm(pgm), .pe(pe), .pp(pp), .vpp_req(vpp_req),
        .busy(busy), .done(done), .fail(fail), .rdata(rdata), .npulse(npulse));

    // second DUT with a one-cycle power-up reset
    logic       rst1_n;
    logic [3:0] a1;
    logic [2:0] c1;
    logic       re1, pgm1, pe1, pp1, vpp_req1, busy1, done1, fail1;
    logic [7:0] rdata1;
    logic [2:0] npulse1;

    af_seq #(.T_ADDR(T_ADDR), .T_SETUP(T_SETUP), .T_PE(T_PE), .T_VPP_UP(T_VPP_UP), .P(P),
             .T_VPP_DOWN(T_VPP_DOWN), .T_PE_OFF(T_PE_OFF), .T_REC(T_REC), .T_READ(T_READ),
             .MAX_RETRY(MAX_RETRY)) dut1 (
        .clk(clk), .rst_n(rst1_n), .start(1'b0), .row(4'd0), .col(3'd0), .dout(8'h00),
        .a(a1), .c(c1), .re(re1), .pgm(pgm1), .pe(pe1), .pp(pp1), .vpp_req(vpp_req1),
        .busy(busy1), .done(done1), .fail(fail1), .rdata(rdata1), .npulse(npulse1));

    // Find unknown bits with a reduction XOR: Icarus 13 returns 1 from
    // $isunknown of a concatenation even when every bit is known.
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
    // VPP reaches program level VPP_RAMP cycles after vpp_req rises and read
    // level VPP_RAMP cycles after it falls. A bit takes one unit of damage a
    // cycle of pp with pgm, pe and program-level VPP, at the address latched
    // as pgm rose, and reads 1 from its tBD on. DO is X for T_READ - 1
    // cycles after re rises, then the row, held after re falls.
    integer tbd   [0:15][0:7];
    integer damage[0:15][0:7];
    logic [7:0] mem [0:15];
    logic [3:0] a_latch;
    logic [2:0] c_latch;
    integer vpp_cnt;
    logic   vpp_prog;
    logic   vpp_read;
    integer re_age;
    integer pe_low;           // cycles since pe fell, 0 while high

    integer viol = 0;
    integer xseen = 0;
    logic   xwatch = 1'b0;

    integer widths[0:15];
    integer nw, curw;

    logic [3:0] a_q;
    logic [2:0] c_q;
    logic       pgm_q, pe_q, vpp_req_q;

    initial begin
        for (int r = 0; r < 16; r++) begin
            mem[r] = 8'h00;
            for (int b = 0; b < 8; b++) begin
                tbd[r][b] = NEVER;
                damage[r][b] = 0;
            end
        end
        vpp_cnt = 0; vpp_prog = 1'b0; vpp_read = 1'b1; re_age = 0; pe_low = NEVER;
        a_latch = 4'd0; c_latch = 3'd0;
        nw = 0; curw = 0;
        dout = 8'h00;
    end

    // Move the stand-in at the falling edge, away from the DUT's edge.
    always @(negedge clk) begin
        if (vpp_req !== vpp_req_q) vpp_cnt = 0; else vpp_cnt = vpp_cnt + 1;
        if (vpp_req === 1'b1) begin
            vpp_read = 1'b0;
            vpp_prog = (vpp_cnt >= VPP_RAMP - 1);
        end else begin
            vpp_prog = 1'b0;
            if (vpp_cnt >= VPP_RAMP - 1) vpp_read = 1'b1;
        end

        if (pe !== 1'b0) pe_low = 0;
        else if (pe_low < NEVER) pe_low = pe_low + 1;

        if (pgm === 1'b1 && pgm_q !== 1'b1) begin
            a_latch = a;
            c_latch = c;
        end

        // PROTOCOL MONITORS
        if (xwatch) begin
            if (pp === 1'b1 && !(pgm === 1'b1 && pe === 1'b1 && vpp_prog)) begin
                viol++; $display("VIOL  pp high without pgm, pe and program-level VPP at %0t", $time);
            end
            if (pe === 1'b1 && pgm !== 1'b1) begin
                viol++; $display("VIOL  pe high with pgm low at %0t", $time);
            end
            if (vpp_req === 1'b1 && pe !== 1'b1) begin
                viol++; $display("VIOL  vpp_req high with pe low at %0t", $time);
            end
            if (pe_q === 1'b1 && pe === 1'b0 && !vpp_read) begin
                viol++; $display("VIOL  pe fell before VPP was back at read level at %0t", $time);
            end
            if (pgm_q === 1'b1 && pgm === 1'b0 && !vpp_read) begin
                viol++; $display("VIOL  pgm fell before VPP was back at read level at %0t", $time);
            end
            if (pgm_q === 1'b1 && pgm === 1'b0 && pe_low <= T_PE_OFF) begin
                viol++; $display("VIOL  pgm fell with pe high or under T_PE_OFF after its fall at %0t", $time);
            end
            if (pgm_q !== 1'b1 && pgm === 1'b1 && (a !== a_q || c !== c_q)) begin
                viol++; $display("VIOL  a/c not set a cycle before pgm rose at %0t", $time);
            end
            if (pgm_q === 1'b1 && (a !== a_q || c !== c_q)) begin
                viol++; $display("VIOL  a/c moved while pgm high or as it fell at %0t", $time);
            end
            if (re === 1'b1 && pgm !== 1'b0) begin
                viol++; $display("VIOL  re high while pgm high at %0t", $time);
            end
            if (has_x({a, c, re, pgm, pe, pp, vpp_req, busy, done, fail, rdata, npulse})) begin
                xseen++; $display("XOUT  unknown output at %0t", $time);
            end
        end

        if (pp === 1'b1 && pgm === 1'b1 && pe === 1'b1 && vpp_prog) begin
            damage[a_latch][c_latch] = damage[a_latch][c_latch] + 1;
            if (damage[a_latch][c_latch] >= tbd[a_latch][c_latch]) mem[a_latch][c_latch] = 1'b1;
        end

        if (pp === 1'b1) curw = curw + 1;
        else if (curw > 0) begin
            if (nw < 16) widths[nw] = curw;
            nw = nw + 1;
            curw = 0;
        end

        if (re === 1'b1) begin
            re_age = re_age + 1;
            dout = (re_age >= T_READ) ? mem[a] : 8'hxx;
        end else re_age = 0;

        a_q = a; c_q = c; pgm_q = pgm; pe_q = pe; vpp_req_q = vpp_req;
    end

    // PIN EDGE STAMPS
    // cycle of each pin edge, taken at the falling edge after it
    integer cyc = 0;
    integer t_ac_set, t_ac_clr, t_pgm_up, t_pe_up, t_vreq_up, t_pp_up;
    integer t_pp_dn, t_vreq_dn, t_pe_dn, t_pgm_dn, t_re_up, t_re_dn;
    integer re_to_pgm;        // last read's end to the next pgm rise
    integer n_pgm_up = 0, n_pe_up = 0;
    logic [3:0] a_s;
    logic [2:0] c_s;
    logic pgm_s, pe_s, vreq_s, pp_s, re_s;

    always @(negedge clk) begin
        cyc = cyc + 1;
        if ({a, c} !== {a_s, c_s}) begin
            if ({a, c} === 7'd0) t_ac_clr = cyc;
            else t_ac_set = cyc;
        end
        if (pgm === 1'b1 && pgm_s !== 1'b1) begin
            t_pgm_up = cyc;
            re_to_pgm = cyc - t_re_dn;
            n_pgm_up++;
        end
        if (pgm === 1'b0 && pgm_s === 1'b1) t_pgm_dn = cyc;
        if (pe === 1'b1 && pe_s !== 1'b1) begin
            t_pe_up = cyc;
            n_pe_up++;
        end
        if (pe === 1'b0 && pe_s === 1'b1) t_pe_dn = cyc;
        if (vpp_req === 1'b1 && vreq_s !== 1'b1) t_vreq_up = cyc;
        if (vpp_req === 1'b0 && vreq_s === 1'b1) t_vreq_dn = cyc;
        if (pp === 1'b1 && pp_s !== 1'b1) t_pp_up = cyc;
        if (pp === 1'b0 && pp_s === 1'b1) t_pp_dn = cyc;
        if (re === 1'b1 && re_s !== 1'b1) t_re_up = cyc;
        if (re === 1'b0 && re_s === 1'b1) t_re_dn = cyc;
        a_s = a; c_s = c; pgm_s = pgm; pe_s = pe; vreq_s = vpp_req; pp_s = pp; re_s = re;
    end

    // HELPERS
    task automatic clear_log();
        nw = 0; curw = 0;
        n_pgm_up = 0; n_pe_up = 0;
    endtask

    task automatic request(input [3:0] r, input [2:0] cc);
        @(negedge clk);
        row = r; col = cc; start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // ok = 0 on time-out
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

    // Pull rst_n low for hold edges from a falling edge and follow the exit.
    // Edge 0 is the first reset edge; the pins must read, from it on,
    // pe until T_VPP_DOWN, pgm until T_VPP_DOWN + T_PE_OFF, a and c until
    // T_EXIT, pp, vpp_req and re low. j_* are the edges where each fell.
    task automatic reset_exit(input integer hold, input logic pe0, input [3:0] ea, input [2:0] ec,
                              output integer j_pe, output integer j_pgm, output integer j_ac,
                              output bit pins_ok);
        j_pe = -1; j_pgm = -1; j_ac = -1; pins_ok = 1'b1;
        rst_n = 1'b0;
        for (int j = 0; j < T_EXIT + 5 || j < hold; j++) begin
            @(posedge clk); #1;
            if (j == hold - 1) rst_n = 1'b1;
            if (j_pe < 0 && pe !== 1'b1) j_pe = j;
            if (j_pgm < 0 && pgm !== 1'b1) j_pgm = j;
            if (j_ac < 0 && {a, c} !== {ea, ec}) j_ac = j;
            if (pp !== 1'b0 || vpp_req !== 1'b0 || re !== 1'b0) pins_ok = 1'b0;
            if (pe !== ((j < T_VPP_DOWN) ? pe0 : 1'b0)) pins_ok = 1'b0;
            if (pgm !== (j < T_VPP_DOWN + T_PE_OFF)) pins_ok = 1'b0;
            if ({a, c} !== ((j < T_EXIT) ? {ea, ec} : 7'd0)) pins_ok = 1'b0;
        end
    endtask

    // TESTS
    initial begin
        bit ok;
        integer j_pe, j_pgm, j_ac;

        start = 1'b0; row = 4'd0; col = 3'd0;
        rst_n = 1'b0; rst1_n = 1'b0;

        // power-up from X
        @(posedge clk); #1;
        check(!has_x({pp, vpp_req, re, busy, done, fail, rdata, npulse}),
              "power-up: pp, vpp_req, re, busy, done, fail, rdata, npulse known after the first reset edge");
        check(!has_x({pp1, vpp_req1, re1, busy1, done1, fail1, rdata1, npulse1}),
              "power-up, 1-cycle reset: constant outputs known after the reset edge");
        rst1_n = 1'b1;
        repeat (T_EXIT) @(posedge clk);
        #1;
        check(!has_x({a, c, re, pgm, pe, pp, vpp_req, busy, done, fail, rdata, npulse}),
              "power-up: every output known after T_EXIT+1 reset edges");
        check(!has_x({a1, c1, re1, pgm1, pe1, pp1, vpp_req1, busy1, done1, fail1, rdata1, npulse1}),
              "power-up, 1-cycle reset: every output known T_EXIT cycles after it");
        @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        xwatch = 1'b1;
        check(pgm === 1'b0 && pe === 1'b0 && pp === 1'b0 && vpp_req === 1'b0 && re === 1'b0 &&
              a === 4'd0 && c === 3'd0, "after reset: pins at 0");
        repeat (3) @(negedge clk);
        check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "after reset: idle, no done, no fail");

        // T1: one pulse, and the mode waits
        tbd[3][5] = P;
        clear_log();
        request(4'd3, 3'd5);
        wait_end(ok);
        check(ok, "T1: request ends");
        check(done === 1'b1 && fail === 1'b0, "T1: done, no fail");
        check(nw == 1 && widths[0] == P, $sformatf("T1: one pulse of P=%0d (got %0d:%s)", P, nw, wlist()));
        check(npulse === 3'd1, "T1: npulse = 1");
        check(rdata === 8'b0010_0000, $sformatf("T1: rdata = row 3 (got %b)", rdata));
        check(t_pgm_up - t_ac_set == T_ADDR, $sformatf("T1: a/c set to pgm high = T_ADDR (%0d)", t_pgm_up - t_ac_set));
        check(t_pe_up - t_pgm_up == T_SETUP, $sformatf("T1: pgm to pe = T_SETUP (%0d)", t_pe_up - t_pgm_up));
        check(t_vreq_up - t_pe_up == T_PE, $sformatf("T1: pe to vpp_req = T_PE (%0d)", t_vreq_up - t_pe_up));
        check(t_pp_up - t_vreq_up == T_VPP_UP, $sformatf("T1: vpp_req to pp = T_VPP_UP (%0d)", t_pp_up - t_vreq_up));
        check(t_vreq_dn - t_pp_dn == 1, $sformatf("T1: pp low one cycle before vpp_req low (%0d)", t_vreq_dn - t_pp_dn));
        check(t_pe_dn - t_vreq_dn == T_VPP_DOWN, $sformatf("T1: vpp_req low to pe low = T_VPP_DOWN (%0d)", t_pe_dn - t_vreq_dn));
        check(t_pgm_dn - t_pe_dn == T_PE_OFF, $sformatf("T1: pe low to pgm low = T_PE_OFF (%0d)", t_pgm_dn - t_pe_dn));
        check(t_re_up - t_pgm_dn == T_REC, $sformatf("T1: pgm low to re high = T_REC (%0d)", t_re_up - t_pgm_dn));
        check(t_re_dn - t_re_up == T_READ, $sformatf("T1: re high for T_READ (%0d)", t_re_dn - t_re_up));
        check(t_ac_clr - t_pgm_dn >= 1, $sformatf("T1: a/c cleared after pgm low (%0d cycles)", t_ac_clr - t_pgm_dn));
        repeat (5) @(negedge clk);
        check(done === 1'b1 && busy === 1'b0, "T1: done held while idle");

        // T2: three pulses (P + 2P < 5P <= P + 2P + 4P)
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
        check(n_pgm_up == 3 && n_pe_up == 3, $sformatf("T2: pgm and pe rise once an attempt (%0d, %0d)", n_pgm_up, n_pe_up));
        check(re_to_pgm == T_REC && t_pe_up - t_pgm_up == T_SETUP && t_vreq_up - t_pe_up == T_PE,
              $sformatf("T2: retry waits re low to pgm %0d, pgm to pe %0d, pe to vpp_req %0d",
                        re_to_pgm, t_pe_up - t_pgm_up, t_vreq_up - t_pe_up));

        // T3: never reads 1
        clear_log();
        request(4'd9, 3'd7);
        wait_end(ok);
        check(ok, "T3: request ends");
        check(fail === 1'b1 && done === 1'b0, "T3: fail, no done");
        check(nw == 5 && widths[0] == P && widths[1] == 2 * P && widths[2] == 4 * P &&
              widths[3] == 8 * P && widths[4] == 16 * P,
              $sformatf("T3: exactly 5 pulses P, 2P, 4P, 8P, 16P (got %0d:%s)", nw, wlist()));
        repeat (40) @(negedge clk);
        check(nw == 5 && pgm === 1'b0 && pe === 1'b0 && fail === 1'b1, "T3: no pulse after fail, fail held");

        // T4: one-cycle reset mid-pulse
        clear_log();
        request(4'd12, 3'd1);
        wait (pp === 1'b1);
        repeat (10) @(negedge clk);
        reset_exit(1, 1'b1, 4'd12, 3'd1, j_pe, j_pgm, j_ac, ok);
        check(j_pe == T_VPP_DOWN, $sformatf("T4: pe held T_VPP_DOWN = %0d cycles after the reset edge (got %0d)", T_VPP_DOWN, j_pe));
        check(j_pgm - j_pe == T_PE_OFF, $sformatf("T4: pgm low T_PE_OFF = %0d after pe (got %0d)", T_PE_OFF, j_pgm - j_pe));
        check(j_ac - j_pgm == 1, $sformatf("T4: a, c cleared one cycle after pgm (got %0d)", j_ac - j_pgm));
        check(ok, "T4: pp, vpp_req low from the reset edge, pe, pgm, a, c held until their fall");
        repeat (2) @(negedge clk);
        check(busy === 1'b0 && done === 1'b0 && fail === 1'b0, "T4: idle after the exit");
        check(nw == 1, "T4: no further pulse after the reset");

        // T5: 40-cycle reset mid-pulse
        clear_log();
        request(4'd14, 3'd6);
        wait (pp === 1'b1);
        repeat (5) @(negedge clk);
        reset_exit(40, 1'b1, 4'd14, 3'd6, j_pe, j_pgm, j_ac, ok);
        check(j_pe == T_VPP_DOWN && j_pgm - j_pe == T_PE_OFF && j_ac - j_pgm == 1,
              $sformatf("T5: pe, pgm, a/c fall at reset edges %0d, %0d, %0d while reset is held (want %0d, %0d, %0d)",
                        j_pe, j_pgm, j_ac, T_VPP_DOWN, T_VPP_DOWN + T_PE_OFF, T_EXIT));
        check(ok, "T5: pp, vpp_req low from the reset edge, pe, pgm, a, c held until their fall");
        repeat (3) @(negedge clk);
        check(busy === 1'b0 && pgm === 1'b0 && pe === 1'b0, "T5: idle after release");

        // T6: a request after the resets (bit 14/6 partly damaged)
        tbd[14][6] = damage[14][6] + P;
        clear_log();
        request(4'd14, 3'd6);
        wait_end(ok);
        check(ok && done === 1'b1 && nw == 1 && widths[0] == P, "T6: request after reset programs with one pulse P");

        // T7: reset with pe low and pgm high (PE-off wait)
        tbd[1][1] = P;
        clear_log();
        request(4'd1, 3'd1);
        wait (pe === 1'b1);
        wait (pe === 1'b0);
        @(negedge clk);
        check(pgm === 1'b1, "T7: reset lands with pgm high, pe low");
        reset_exit(1, 1'b0, 4'd1, 3'd1, j_pe, j_pgm, j_ac, ok);
        check(ok && j_pgm == T_VPP_DOWN + T_PE_OFF && j_ac == T_EXIT,
              $sformatf("T7: pe stays low, pgm and a/c fall at reset edges %0d, %0d", j_pgm, j_ac));
        repeat (2) @(negedge clk);
        check(busy === 1'b0 && done === 1'b0, "T7: idle after the exit");

        check(viol == 0, $sformatf("monitors: no protocol violation (%0d)", viol));
        check(xseen == 0, $sformatf("monitors: no unknown output after reset (%0d cycles)", xseen));

        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

    initial begin
        #5ms;
        $display("FAIL  time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish(0);
    end

endmodule
