`timescale 1ns / 1ps
// self-checking bench for sram_ctrl around core_model; prints "tb_sram_ctrl: N checks, M errors"
module tb_sram_ctrl;

  localparam int BUDGET = 32;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        cen_n = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'h0000;
  logic        tm = 1'b0;
  logic [3:0]  tcode = 4'd0;
  logic [15:0] q;
  logic        core_cen_n, core_we, done, fail;
  logic [3:0]  core_a, core_code;
  logic [15:0] core_d;
  logic [4:0]  first;
  logic        cal_cen_n, cal_we, clk_en, gclk;
  logic [3:0]  cal_a;
  logic [15:0] cal_d;

  clock_gate_model gate (.clk, .gate(clk_en), .gclk);

  sram_ctrl dut (
      .clk(gclk), .rst_n, .tm, .tcode, .q,
      .cal_cen_n, .cal_we, .cal_a, .cal_d, .core_code, .done, .fail, .first, .clk_en
  );

  // the macro's kit muxes: the user's pins once done
  assign core_cen_n = done ? cen_n : cal_cen_n;
  assign core_we    = done ? we : cal_we;
  assign core_a     = done ? a : cal_a;
  assign core_d     = done ? d : cal_d;

  core_model core (
      .clk, .cen_n(core_cen_n), .we(core_we), .a(core_a), .d(core_d), .code(core_code), .q
  );

  // posedges at 4, 12, 20 ns ...
  always #4 clk = ~clk;

  int    errors = 0;
  int    checks = 0;
  string cur = "";
  int    edges = 0;       // rising edges since the first that sees rst_n high
  int    done_edge = -1;  // that count at the edge after which done is first high
  int    ops_in_reset = 0;
  int    gated_edges = 0;  // rising edges of the controller's gated clock

  task automatic check(input bit ok, input string msg);
    checks = checks + 1;
    if (!ok) begin
      errors = errors + 1;
      $display("FAIL [%s] %s", cur, msg);
    end
  endtask

  always @(posedge gclk) gated_edges = gated_edges + 1;

  always @(posedge clk) begin
    if (rst_n === 1'b1) edges = edges + 1;
    else if (core_cen_n !== 1'b1) ops_in_reset = ops_in_reset + 1;
    #1;
    if (rst_n === 1'b1 && done === 1'b1 && done_edge < 0) done_edge = edges;
    if (rst_n === 1'b1)
      check(^{core_cen_n, core_we, core_a, core_code, done, fail, first, clk_en} !== 1'bx,
            $sformatf("x on an output at %0t", $realtime));
  end

  // during reset: code 15, core idle, status clear, clock gate open
  always @(negedge clk or negedge rst_n) begin
    #0.1;
    if (rst_n === 1'b0)
      check(core_cen_n === 1'b1 && core_code === 4'd15 && done === 1'b0 && fail === 1'b0 &&
            first === 5'd16 && clk_en === 1'b1,
            $sformatf("in reset: cen_n %b code %0d done %b fail %b first %0d clk_en %b at %0t",
                      core_cen_n, core_code, done, fail, first, clk_en, $realtime));
  end

  function automatic logic [15:0] init_word(input int i);
    return 16'h1000 + 16'(i) * 16'h0101;
  endfunction

  task automatic fill_mem(input logic [15:0] w15);
    for (int i = 0; i < 15; i++) core.mem[i] = init_word(i);
    core.mem[15] = w15;
  endtask

  task automatic set_core(input int thr, input int bad, input int pol, input logic [15:0] mask);
    core.thr  = 5'(thr);
    core.bad  = 5'(bad);
    core.pol  = 2'(pol);
    core.mask = mask;
  endtask

  // expected search: step codes, first pass, final code, fail
  int exp_codes[8];
  int exp_n, exp_first, exp_code;
  bit exp_fail;

  task automatic expect_search();
    int lo, hi, mid, v;
    lo = 0;
    hi = 16;
    exp_n = 0;
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      exp_codes[exp_n] = mid;
      exp_n = exp_n + 1;
      if (core.passes(4'(mid))) hi = mid;
      else lo = mid + 1;
    end
    exp_first = lo;
    if (lo == 16) begin
      exp_fail = 1'b1;
      exp_code = 15;
    end else begin
      v = (lo + 2 > 15) ? 15 : lo + 2;
      exp_codes[exp_n] = v;
      exp_n = exp_n + 1;
      exp_fail = !core.passes(4'(v));
      exp_code = exp_fail ? 15 : v;
    end
  endtask

  // enter reset mid-cycle, hold for n edges; the clock gate opens at once and stays open
  task automatic enter_reset(input int n);
    int n0, g0;
    @(negedge clk);
    #1 rst_n = 1'b0;
    #0.2;
    check(core_cen_n === 1'b1 && core_code === 4'd15 && done === 1'b0 && clk_en === 1'b1,
          "reset does not act at once");
    n0 = core.nops;
    g0 = gated_edges;
    repeat (n) @(posedge clk);
    #0.1;
    check(core.nops == n0, "core ran an op during reset");
    check(gated_edges - g0 == n, $sformatf("%0d gated clock edges in %0d edges of reset",
                                           gated_edges - g0, n));
  endtask

  // leave reset between edges; user pins try a write to word 3 during calibration
  task automatic leave_reset();
    @(negedge clk);
    edges = 0;
    done_edge = -1;
    core.nops = 0;
    cen_n = 1'b0;
    we = 1'b1;
    a = 4'd3;
    d = 16'hdead;
    rst_n = 1'b1;
  endtask

  task automatic user_idle();
    cen_n = 1'b1;
    we = 1'b0;
    a = 4'd0;
    d = 16'h0000;
  endtask

  // wait for done or the limit; the user pins go idle before the next edge
  task automatic wait_done(input int limit);
    while (done !== 1'b1 && edges < limit) begin
      @(posedge clk);
      #0.5;
    end
    user_idle();
    #1;
  endtask

  // check the calibration sequence in the core's log against the expected search
  task automatic check_sequence(input logic [15:0] w15);
    int k, n_ops, c;
    logic [15:0] pat;
    n_ops = exp_first == 16 ? 1 + 4 * exp_n + 2 : 1 + 4 * exp_n + 1;
    check(core.nops == n_ops, $sformatf("%0d ops, expected %0d", core.nops, n_ops));
    if (core.nops != n_ops) return;
    check(core.log_we[0] == 1'b0 && core.log_a[0] == 4'd15 && core.log_code[0] == 4'd15,
          "first op is not a read of word 15 at code 15");
    for (int i = 0; i < n_ops; i++) begin
      check(core.log_a[i] == 4'd15, $sformatf("op %0d at word %0d", i, core.log_a[i]));
      if (i > 0)
        check(core.log_t[i] - core.log_t[i-1] == 8.0, $sformatf("gap before op %0d", i));
    end
    for (int s = 0; s < exp_n; s++) begin
      k = 1 + 4 * s;
      c = exp_codes[s];
      for (int j = 0; j < 4; j++) begin
        pat = (j < 2) ? 16'haaaa : 16'h5555;
        check(core.log_we[k+j] == (j % 2 == 0), $sformatf("op %0d read/write swapped", k + j));
        if (j % 2 == 0)
          check(core.log_d[k+j] == pat, $sformatf("op %0d writes %h", k + j, core.log_d[k+j]));
        // the step's first write goes out before the code is decided
        if (j > 0 || s == 0)
          check(core.log_code[k+j] == 4'(c),
                $sformatf("step %0d op %0d at code %0d, expected %0d", s, j, core.log_code[k+j], c));
      end
    end
    k = 1 + 4 * exp_n;
    if (exp_first == 16) begin
      check(core.log_we[k] && core.log_d[k] == 16'haaaa, "no spare write after the search");
      k = k + 1;
    end
    check(core.log_we[k] && core.log_d[k] == w15,
          $sformatf("restore writes %h, expected %h", core.log_d[k], w15));
  endtask

  // one calibration from reset; returns the done edge
  task automatic calibrate(input string name, input int thr, input int bad, input int pol,
                           input logic [15:0] mask, input logic [15:0] w15, output int de);
    int exp_edge;
    logic [15:0] saved;
    cur = name;
    set_core(thr, bad, pol, mask);
    fill_mem(w15);
    expect_search();
    // word 15 is saved by a read at code 15: a core that misreads there loses it
    saved = core.rd(w15, 4'd15);
    tm = 1'b0;
    enter_reset(3);
    leave_reset();
    wait_done(60);
    de = done_edge;
    exp_edge = exp_first == 16 ? 6 + 4 * exp_n : 5 + 4 * exp_n;
    check(done === 1'b1, "done never rose");
    check(done_edge == exp_edge, $sformatf("done at edge %0d, expected %0d", done_edge, exp_edge));
    check(done_edge > 0 && done_edge <= BUDGET, $sformatf("done at edge %0d, budget %0d",
                                                          done_edge, BUDGET));
    check(fail === exp_fail, $sformatf("fail %b, expected %b", fail, exp_fail));
    check(first === 5'(exp_first), $sformatf("first %0d, expected %0d", first, exp_first));
    check(core_code === 4'(exp_code), $sformatf("code %0d, expected %0d", core_code, exp_code));
    check(core.mem[15] === saved, $sformatf("word 15 %h after calibration, expected %h",
                                            core.mem[15], saved));
    check(core.mem[3] === init_word(3), "a user write got through during calibration");
    check(clk_en === 1'b0, "clock gate still enabled after done");
    check_sequence(saved);
    $display("case %-28s first %2d code %2d fail %b done at edge %0d", name, first, core_code,
             fail, done_edge);
  endtask

  // user writes every word then reads it back, checking q and the code the core used; the
  // controller's clock is stopped unless in test mode
  task automatic user_traffic(input logic [3:0] code_exp, input bit clocked);
    logic [15:0] got;
    int g0, e0;
    core.nops = 0;
    g0 = gated_edges;
    e0 = edges;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk);
      cen_n = 1'b0;
      we = 1'b1;
      a = 4'(i);
      d = 16'hc000 ^ (16'(i) * 16'h1111);
    end
    // a read presented before edge n+1 is on q at the next falling edge
    for (int i = 0; i < 17; i++) begin
      @(negedge clk);
      if (i > 0) begin
        got = q;
        check(got === (16'hc000 ^ (16'(i - 1) * 16'h1111)),
              $sformatf("user read of word %0d gave %h", i - 1, got));
      end
      cen_n = (i < 16) ? 1'b0 : 1'b1;
      we = 1'b0;
      a = 4'(i);
    end
    user_idle();
    check(core.nops == 32, $sformatf("%0d user ops reached the core, expected 32", core.nops));
    for (int i = 0; i < 32 && i < core.nops; i++)
      check(core.log_code[i] == code_exp, "user op at a code other than the calibrated one");
    check(core_code === code_exp, "code moved during user traffic");
    check(done === 1'b1, "done fell during user traffic");
    check(clk_en === clocked, $sformatf("clk_en %b during user traffic", clk_en));
    check(gated_edges - g0 == (clocked ? edges - e0 : 0),
          $sformatf("%0d gated clock edges in %0d edges of user traffic", gated_edges - g0,
                    edges - e0));
  endtask

  int de, de2, normal_edge;
  int resets_after_done = 0;
  logic [15:0] w;

  initial begin
    // a falling edge, so the controller resets before the first clock edge
    #0.5 rst_n = 1'b0;

    // thresholds: every code, and none
    for (int t = 0; t <= 16; t++) begin
      calibrate($sformatf("threshold %0d", t), t, 31, 0, 16'h0100, 16'h1234 + 16'(t), de);
      if (t == 5) normal_edge = de;
    end

    // one polarity or one pattern failing below the threshold
    calibrate("thr 5, ones read 0", 5, 31, 1, 16'hffff, 16'h0f0f, de);
    calibrate("thr 5, only 0x5555 fails", 5, 31, 1, 16'h0001, 16'h00ff, de);
    calibrate("thr 5, only 0xaaaa fails", 5, 31, 2, 16'h0001, 16'hff00, de);
    calibrate("thr 9, top bit only", 9, 31, 0, 16'h8000, 16'h8001, de);

    // verify fails: the guard code is broken, the search never sees it
    calibrate("verify fails at code 7", 5, 7, 0, 16'h0100, 16'h4321, de);
    check(fail === 1'b1 && first === 5'd5 && core_code === 4'd15, "verify failure not flagged");
    calibrate("verify fails, one polarity", 5, 7, 2, 16'h0001, 16'h7777, de);
    calibrate("verify fails at code 15", 13, 15, 0, 16'h0100, 16'h5555, de);

    // word 15 holding the patterns themselves
    calibrate("word 15 = 0xaaaa", 3, 31, 0, 16'h0100, 16'haaaa, de);
    calibrate("word 15 = 0x5555", 3, 31, 0, 16'h0100, 16'h5555, de);
    calibrate("word 15 = 0, none passes", 16, 31, 0, 16'h0100, 16'h0000, de);

    // user access after done, at the calibrated code
    calibrate("user traffic", 6, 31, 0, 16'h0100, 16'hbeef, de);
    cur = "user traffic";
    user_traffic(4'd8, 1'b0);
    calibrate("user traffic after fail", 5, 7, 0, 16'h0100, 16'hbeef, de);
    cur = "user traffic after fail";
    user_traffic(4'd15, 1'b0);

    // reset at every edge of a calibration (and after it), then a full calibration
    for (int k = 0; k <= 32; k++) begin
      cur = $sformatf("reset after %0d edges", k);
      set_core(5, 31, 0, 16'h0100);
      fill_mem(16'h2468);
      tm = 1'b0;
      enter_reset(3);
      leave_reset();
      repeat (k) @(posedge clk);
      user_idle();
      #0.5;
      // past done the gate is closed, and the reset must open it
      if (done === 1'b1) begin
        resets_after_done = resets_after_done + 1;
        check(clk_en === 1'b0, "clock gate open after done");
      end
      enter_reset(2);
      check(fail === 1'b0 && first === 5'd16, "status not cleared by reset");
      w = core.mem[15];
      set_core(5, 31, 0, 16'h0100);
      expect_search();
      leave_reset();
      wait_done(60);
      check(done_edge == 5 + 4 * exp_n && first === 5'd5 && core_code === 4'd7 && fail === 1'b0,
            $sformatf("after reset: done edge %0d first %0d code %0d fail %b", done_edge, first,
                      core_code, fail));
      check(core.mem[15] === w, "word 15 changed by the second calibration");
      check_sequence(w);
    end
    check(resets_after_done == 33 - normal_edge,
          $sformatf("%0d resets after done", resets_after_done));
    $display("reset at each of edges 0..32, then a full calibration; %0d resets after done",
             resets_after_done);

    // tm at reset: done at once, code = registered tcode, no calibration
    cur = "tm at reset";
    set_core(0, 31, 0, 16'h0100);
    fill_mem(16'h1357);
    tm = 1'b1;
    tcode = 4'd9;
    enter_reset(3);
    leave_reset();
    user_idle();
    wait_done(60);
    check(done_edge == 3, $sformatf("tm: done at edge %0d, expected 3", done_edge));
    check(fail === 1'b0 && first === 5'd16 && core_code === 4'd9, "tm: status or code");
    check(clk_en === 1'b1, "tm: clock gate closed after done");
    check(core.nops == 0, $sformatf("tm: %0d core ops without user access", core.nops));
    @(negedge clk) tcode = 4'd4;
    @(posedge clk) #0.1;
    check(core_code === 4'd4, "tm: code does not follow tcode at the next edge");
    @(negedge clk) tm = 1'b0;
    repeat (40) @(posedge clk);
    #1;
    check(done === 1'b1 && core_code === 4'd4 && core.nops == 0, "tm dropped: calibration started");
    @(negedge clk) tcode = 4'd11;
    @(posedge clk) #0.1;
    check(core_code === 4'd11, "tm dropped: code no longer follows tcode");
    check(core.mem[15] === 16'h1357, "tm: word 15 touched");
    user_traffic(4'd11, 1'b1);
    $display("case %-28s done at edge 3, code follows tcode, tm changes ignored", "tm at reset");

    // tm raised during calibration and after it: ignored
    cur = "tm raised mid-calibration";
    set_core(4, 31, 0, 16'h0100);
    fill_mem(16'h9999);
    expect_search();
    tm = 1'b0;
    tcode = 4'd1;
    enter_reset(3);
    leave_reset();
    repeat (10) @(posedge clk);
    @(negedge clk) tm = 1'b1;
    user_idle();
    wait_done(60);
    check(done_edge == 5 + 4 * exp_n, $sformatf("done at edge %0d", done_edge));
    check(core_code === 4'd6 && fail === 1'b0 && first === 5'd4, "tm mid-calibration changed the result");
    check_sequence(16'h9999);
    repeat (3) @(posedge clk);
    #0.1;
    check(core_code === 4'd6, "tm after done changed the code");
    check(clk_en === 1'b0, "tm raised after release opened the clock gate");
    tm = 1'b0;

    // tm dropped during reset, before release: calibrates
    cur = "tm low at release";
    set_core(2, 31, 0, 16'h0100);
    fill_mem(16'h0001);
    expect_search();
    tm = 1'b1;
    enter_reset(3);
    tm = 1'b0;
    leave_reset();
    user_idle();
    wait_done(60);
    check(done_edge == 5 + 4 * exp_n && core_code === 4'd4 && fail === 1'b0, "tm low at release");

    check(ops_in_reset == 0, $sformatf("%0d core ops at edges in reset", ops_in_reset));
    check(core.errs == 0, $sformatf("%0d x on core inputs", core.errs));
    $display("normal calibration (threshold 5): done at edge %0d of budget %0d", normal_edge, BUDGET);
    $display("tb_sram_ctrl: %0d checks, %0d errors", checks, errors);
    $finish;
  end

  initial begin
    #2000000;
    $display("tb_sram_ctrl: time-out");
    $display("tb_sram_ctrl: %0d checks, %0d errors", checks, errors + 1);
    $finish;
  end

endmodule
