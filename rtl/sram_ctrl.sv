// sense-enable calibration ("jasper-sram architecture", "Calibration (sram_ctrl)").
// e0 is the first edge past the reset synchroniser. e0: read word 15 at code 15 (save).
// step s at e(1+4s)..e(4+4s): w 0xaaaa, r, w 0x5555, r, all to word 15. a read issued at e is
// compared at e+2, so a step passes or fails at the edge that issues the next step's first read,
// and the code changes there: the next step's first write still carries the old code (writes
// work at any code). the search stops when lo = hi (4 or 5 steps); the verify is one more step
// at min(first + 2, 15); then the restore write, then done.
// while the search runs the code is its midpoint (lo + hi) / 2. the next code and the end of the
// search for a pass and for a fail are registered at the edge after lo, hi and the code change,
// at least three edges before the compare that picks one, so q drives only a 16-bit compare and
// the final select.
// the port mux sits outside (kit mux cells selected by done), and so does the clock gate that
// clk_en drives: after done, outside test mode, this block gets no clock edge until a reset.
module sram_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tm,
    input  logic [3:0]  tcode,
    input  logic [15:0] q,
    output logic        cal_cen_n,
    output logic        cal_we,
    output logic [3:0]  cal_a,
    output logic [15:0] cal_d,
    output logic [3:0]  core_code,
    output logic        done,
    output logic        fail,
    output logic [4:0]  first,
    output logic        clk_en
);

  localparam logic [15:0] PAT_A = 16'hAAAA;
  localparam logic [15:0] PAT_5 = 16'h5555;
  localparam logic [3:0]  WORD  = 4'd15;

  // what was issued at the last edge
  typedef enum logic [2:0] {
    S_IDLE, S_SAVE, S_WA, S_RA, S_W5, S_R5, S_REST, S_DONE
  } state_t;

  // kind of each read in flight
  typedef enum logic [1:0] {K_NONE, K_SAVE, K_A, K_5} kind_t;

  logic        rs1, rst_s;  // rst_s: synchronised reset, high in reset
  state_t      st, st_n;
  kind_t       rk1, rk2, rk_n;
  logic        vfy, vfy_n;
  logic [4:0]  lo, hi, lo_n, hi_n;
  logic [3:0]  code, code_n;
  logic [4:0]  above;                 // code + 1, lo after a fail
  logic [3:0]  next_pass, next_fail;  // code after the step
  logic        end_pass, end_fail;    // lo = hi after the step
  logic        en_q, en_d, we_q, we_d;  // core enable kept high-true: a zeroed model idles
  logic [15:0] d_q, d_d, save;
  logic        pass_a, pass;
  logic        tm_q, done_q, done_n, fail_q, fail_n;
  logic [4:0]  first_q, first_n;

  // async assert, sync release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rs1   <= 1'b1;
      rst_s <= 1'b1;
    end else begin
      rs1   <= 1'b0;
      rst_s <= rs1;
    end
  end

  assign pass = pass_a && (q == PAT_5);

  // both outcomes of the step under test; no reset, since they are loaded at every edge
  always_ff @(posedge clk) begin
    above     <= 5'(code) + 5'd1;
    end_pass  <= lo == 5'(code);
    end_fail  <= 5'(code) + 5'd1 == hi;
    next_pass <= (lo == 5'(code)) ? ((lo > 5'd13) ? 4'd15 : 4'(lo + 5'd2))
                                  : 4'((lo + 5'(code)) >> 1);
    next_fail <= (5'(code) + 5'd1 == hi) ? ((code > 4'd12) ? 4'd15 : code + 4'd3)
                                         : 4'((6'(code) + 6'(hi) + 6'd1) >> 1);
  end

  always_comb begin
    st_n    = st;
    rk_n    = K_NONE;
    vfy_n   = vfy;
    lo_n    = lo;
    hi_n    = hi;
    code_n  = code;
    en_d    = 1'b0;
    we_d    = 1'b0;
    d_d     = d_q;
    done_n  = done_q;
    fail_n  = fail_q;
    first_n = first_q;
    unique case (st)
      S_IDLE: begin
        if (tm) begin
          st_n   = S_DONE;
          done_n = 1'b1;
          code_n = tcode;
        end else begin
          st_n  = S_SAVE;
          en_d  = 1'b1;
          rk_n  = K_SAVE;
        end
      end
      S_SAVE: begin
        st_n   = S_WA;
        code_n = 4'd8;  // (0 + 16) / 2
        en_d   = 1'b1;
        we_d   = 1'b1;
        d_d    = PAT_A;
      end
      S_WA: begin
        st_n  = S_RA;
        en_d  = 1'b1;
        rk_n  = K_A;
        if (rk2 == K_5 && pass) begin
          hi_n   = 5'(code);
          code_n = next_pass;
          if (end_pass) begin
            vfy_n   = 1'b1;
            first_n = lo;
          end
        end else if (rk2 == K_5) begin
          lo_n   = above;
          code_n = next_fail;
          if (end_fail) begin
            first_n = above;
            if (above[4]) begin
              // no code passes: restore now, fail
              st_n   = S_REST;
              rk_n   = K_NONE;
              code_n = 4'd15;
              we_d   = 1'b1;
              d_d    = save;
              fail_n = 1'b1;
            end else begin
              vfy_n = 1'b1;
            end
          end
        end
      end
      S_RA: begin
        st_n  = S_W5;
        en_d  = 1'b1;
        we_d  = 1'b1;
        d_d   = PAT_5;
      end
      S_W5: begin
        st_n  = S_R5;
        en_d  = 1'b1;
        rk_n  = K_5;
      end
      S_R5: begin
        en_d  = 1'b1;
        we_d  = 1'b1;
        if (vfy) begin
          st_n = S_REST;
          d_d  = save;
        end else begin
          st_n = S_WA;
          d_d  = PAT_A;
        end
      end
      S_REST: begin
        st_n   = S_DONE;
        done_n = 1'b1;
        if (vfy && !pass) begin
          fail_n = 1'b1;
          code_n = 4'd15;
        end
      end
      S_DONE: begin
        done_n = 1'b1;
        if (tm_q) code_n = tcode;
      end
      default: st_n = S_IDLE;
    endcase
  end

  always_ff @(posedge clk or posedge rst_s) begin
    if (rst_s) begin
      st      <= S_IDLE;
      rk1     <= K_NONE;
      rk2     <= K_NONE;
      vfy     <= 1'b0;
      lo      <= 5'd0;
      hi      <= 5'd16;
      code    <= 4'd15;
      en_q    <= 1'b0;
      we_q    <= 1'b0;
      d_q     <= 16'h0000;
      save    <= 16'h0000;
      pass_a  <= 1'b0;
      tm_q    <= 1'b0;
      done_q  <= 1'b0;
      fail_q  <= 1'b0;
      first_q <= 5'd16;
    end else begin
      st      <= st_n;
      rk1     <= rk_n;
      rk2     <= rk1;
      vfy     <= vfy_n;
      lo      <= lo_n;
      hi      <= hi_n;
      code    <= code_n;
      en_q    <= en_d;
      we_q    <= we_d;
      d_q     <= d_d;
      fail_q  <= fail_n;
      first_q <= first_n;
      if (st == S_IDLE) tm_q <= tm;
      done_q  <= done_n;
      if (rk2 == K_SAVE) save <= q;
      if (rk2 == K_A) pass_a <= (q == PAT_A);
    end
  end

  // calibration side of the port; the core latches it itself
  assign cal_cen_n  = !en_q;
  assign cal_we     = we_q;
  assign cal_a      = WORD;
  assign cal_d      = d_q;
  assign core_code  = code;
  assign done       = done_q;
  assign fail       = fail_q;
  assign first      = first_q;

  // clock gate enable: high from the asynchronous reset until done, and held in test mode,
  // where the code follows tcode at every edge. both flops change at one edge, while the gate's
  // latch is closed
  assign clk_en     = !done_q || tm_q;

endmodule
