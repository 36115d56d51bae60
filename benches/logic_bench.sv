`timescale 1ns / 1ps
// self-checking bench for sram_ctrl around the read-path model (benches/logic.tcl runs it).
// plusargs: +corners=N, +corner<i>=NAME and +params<i>=FILE for each model corner; the first is
// the base of the other cases and of the variants that the bench writes into its folder.
// prints "case ..." lines, a "FAIL [case] ..." line for each failed check, then failures, cases
// and checks as "name = number"
module logic_bench;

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

  read_path core (
      .clk, .cen_n(core_cen_n), .we(core_we), .a(core_a), .d(core_d), .code(core_code), .q
  );

  // a second model on its own clock: which codes pass, read by the bench itself
  logic        probe_clk = 1'b0;
  logic        probe_cen_n = 1'b1;
  logic        probe_we = 1'b0;
  logic [3:0]  probe_a = 4'd0;
  logic [3:0]  probe_code = 4'd0;
  logic [15:0] probe_d = 16'h0000;
  logic [15:0] probe_q;

  read_path probe (
      .clk(probe_clk), .cen_n(probe_cen_n), .we(probe_we), .a(probe_a), .d(probe_d),
      .code(probe_code), .q(probe_q)
  );

  // posedges at 4, 12, 20 ns ...
  always #4 clk = ~clk;

  int    errors = 0;
  int    checks = 0;
  int    cases = 0;
  string cur = "";
  int    edges = 0;       // rising edges since the first that sees rst_n high
  int    done_edge = -1;  // that count at the edge after which done is first high
  int    ops_in_reset = 0;
  int    bad_ops = 0;      // ops at the core's pins with an unknown field
  int    gated_edges = 0;  // rising edges of the controller's gated clock

  task automatic check(input bit ok, input string msg);
    checks = checks + 1;
    if (!ok) begin
      errors = errors + 1;
      $display("FAIL [%s] %s", cur, msg);
    end
  endtask

  task automatic begin_case(input string name);
    cur = name;
    cases = cases + 1;
  endtask

  always @(posedge gclk) gated_edges = gated_edges + 1;

  // op log: the core's pins at each rising edge of its clock
  int          nops = 0;
  logic        log_we[256];
  logic [3:0]  log_a[256];
  logic [15:0] log_d[256];
  logic [3:0]  log_code[256];
  real         log_t[256];

  always @(posedge clk) begin
    if (core_cen_n === 1'b0) begin
      if (nops < 256) begin
        log_we[nops]   = core_we;
        log_a[nops]    = core_a;
        log_d[nops]    = core_d;
        log_code[nops] = core_code;
        log_t[nops]    = $realtime;
      end
      nops = nops + 1;
      if (^{core_we, core_a, core_code} === 1'bx || (core_we === 1'b1 && ^core_d === 1'bx)) begin
        bad_ops = bad_ops + 1;
        $display("FAIL [%s] op with an unknown field at %0t: we %b a %b code %b d %h", cur,
                 $realtime, core_we, core_a, core_code, core_d);
      end
    end else if (core_cen_n !== 1'b1) begin
      bad_ops = bad_ops + 1;
      $display("FAIL [%s] core cen_n is %b at %0t", cur, core_cen_n, $realtime);
    end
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

  // parameter files: the name that starts a line, the text of its value

  function automatic bit blank(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == "\r";
  endfunction

  function automatic string trim(input string s);
    int i, j;
    i = 0;
    j = s.len() - 1;
    while (i <= j && blank(s[i])) i++;
    while (j >= i && blank(s[j])) j--;
    if (j < i) return "";
    return s.substr(i, j);
  endfunction

  function automatic string param_name(input string line);
    string s;
    int j;
    s = trim(line);
    j = 0;
    while (j < s.len() && ((s[j] >= "a" && s[j] <= "z") || (s[j] >= "A" && s[j] <= "Z") ||
                           (s[j] >= "0" && s[j] <= "9") || s[j] == "_"))
      j++;
    if (j == 0) return "";
    return s.substr(0, j - 1);
  endfunction

  function automatic string param_value(input string line);
    int e, h;
    e = -1;
    for (int i = 0; i < line.len(); i++)
      if (e < 0 && line[i] == "=") e = i;
    if (e < 0) return "";
    h = line.len();
    for (int i = line.len() - 1; i > e; i--)
      if (line[i] == "#") h = i;
    if (h <= e + 1) return "";
    return trim(line.substr(e + 1, h - 1));
  endfunction

  // the value text of NAME in PATH, "" when the file or the name is missing
  function automatic string param_text(input string path, input string name);
    int fd;
    string line, v;
    v = "";
    fd = $fopen(path, "r");
    if (fd == 0) return "";
    while ($fgets(line, fd) > 0)
      if (param_name(line) == name) v = param_value(line);
    $fclose(fd);
    return v;
  endfunction

  // copy FROM to TO with the first n_changes of change_name given change_value
  string change_name[16];
  string change_value[16];
  int    n_changes = 0;

  task automatic write_variant(input string from, input string to);
    int fi, fo;
    string line, name;
    bit hit[16];
    fi = $fopen(from, "r");
    fo = $fopen(to, "w");
    check(fi != 0 && fo != 0, $sformatf("can't copy %s to %s", from, to));
    if (fi == 0 || fo == 0) return;
    for (int k = 0; k < 16; k++) hit[k] = 1'b0;
    while ($fgets(line, fi) > 0) begin
      name = param_name(line);
      for (int k = 0; k < n_changes; k++)
        if (name == change_name[k] && line[0] != "#") begin
          line = {name, " = ", change_value[k], "\n"};
          hit[k] = 1'b1;
        end
      if (line[line.len() - 1] != "\n") line = {line, "\n"};
      $fwrite(fo, "%s", line);
    end
    $fclose(fi);
    $fclose(fo);
    for (int k = 0; k < n_changes; k++)
      check(hit[k], $sformatf("%s has no %s", from, change_name[k]));
  endtask

  // the model's own verdict, read through the probe: word 0 holding w, read at code c
  task automatic probe_read(input logic [3:0] c, input logic [15:0] w, output logic [15:0] got);
    probe.mem[0] = w;
    probe_cen_n = 1'b0;
    probe_we = 1'b0;
    probe_a = 4'd0;
    probe_code = c;
    #1 probe_clk = 1'b1;
    #4 probe_clk = 1'b0;
    probe_cen_n = 1'b1;
    // sampled as the controller samples: just before the next edge of an 8 ns clock
    #2.9 got = probe_q;
    #0.1;
  endtask

  bit passes[16];
  int lowest;   // lowest passing code, 16 for none
  bit monotonic;

  task automatic probe_codes();
    logic [15:0] ga, g5;
    lowest = 16;
    monotonic = 1'b1;
    for (int c = 0; c < 16; c++) begin
      probe_read(4'(c), 16'haaaa, ga);
      probe_read(4'(c), 16'h5555, g5);
      passes[c] = ga === 16'haaaa && g5 === 16'h5555;
      if (passes[c] && lowest == 16) lowest = c;
      if (!passes[c] && lowest < 16) monotonic = 1'b0;
    end
  endtask

  function automatic string table_text();
    string s;
    s = "";
    for (int c = 0; c < 16; c++) s = {s, passes[c] ? "1" : "0"};
    return s;
  endfunction

  // load a parameter file into both models, with the controller in reset, and read the table
  task automatic use_params(input string path);
    enter_reset(2);
    core.load(path);
    probe.load(path);
    probe_codes();
  endtask

  function automatic logic [15:0] init_word(input int i);
    return 16'h1000 + 16'(i) * 16'h0101;
  endfunction

  task automatic fill_mem(input logic [15:0] w15);
    for (int i = 0; i < 15; i++) core.mem[i] = init_word(i);
    core.mem[15] = w15;
  endtask

  // expected search on the table: step codes, first pass, final code, fail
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
      if (passes[mid]) hi = mid;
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
      exp_fail = !passes[v];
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
    n0 = nops;
    g0 = gated_edges;
    repeat (n) @(posedge clk);
    #0.1;
    check(nops == n0, "core ran an op during reset");
    check(gated_edges - g0 == n, $sformatf("%0d gated clock edges in %0d edges of reset",
                                           gated_edges - g0, n));
  endtask

  // leave reset between edges; user pins try a write to word 3 during calibration
  task automatic leave_reset();
    @(negedge clk);
    edges = 0;
    done_edge = -1;
    nops = 0;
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

  // the calibration sequence in the op log against the expected search
  task automatic check_sequence(input logic [15:0] w15);
    int k, n_ops, c;
    logic [15:0] pat;
    n_ops = exp_first == 16 ? 1 + 4 * exp_n + 2 : 1 + 4 * exp_n + 1;
    check(nops == n_ops, $sformatf("%0d ops, expected %0d", nops, n_ops));
    if (nops != n_ops) return;
    check(log_we[0] == 1'b0 && log_a[0] == 4'd15 && log_code[0] == 4'd15,
          "first op is not a read of word 15 at code 15");
    for (int i = 0; i < n_ops; i++) begin
      check(log_a[i] == 4'd15, $sformatf("op %0d at word %0d", i, log_a[i]));
      if (i > 0)
        check(log_t[i] - log_t[i-1] == 8.0, $sformatf("gap before op %0d", i));
    end
    for (int s = 0; s < exp_n; s++) begin
      k = 1 + 4 * s;
      c = exp_codes[s];
      for (int j = 0; j < 4; j++) begin
        pat = (j < 2) ? 16'haaaa : 16'h5555;
        check(log_we[k+j] == (j % 2 == 0), $sformatf("op %0d read/write swapped", k + j));
        if (j % 2 == 0)
          check(log_d[k+j] == pat, $sformatf("op %0d writes %h", k + j, log_d[k+j]));
        // the step's first write goes out before the code is decided
        if (j > 0 || s == 0)
          check(log_code[k+j] == 4'(c),
                $sformatf("step %0d op %0d at code %0d, expected %0d", s, j, log_code[k+j], c));
      end
    end
    k = 1 + 4 * exp_n;
    if (exp_first == 16) begin
      check(log_we[k] && log_d[k] == 16'haaaa, "no spare write after the search");
      k = k + 1;
    end
    check(log_we[k] && log_d[k] == w15,
          $sformatf("restore writes %h, expected %h", log_d[k], w15));
  endtask

  // one calibration from reset on the loaded parameters and the probed table
  task automatic calibrate(input string name, input logic [15:0] w15, output int de);
    int exp_edge;
    logic [15:0] saved;
    begin_case(name);
    // word 15 is saved by a read at code 15: the model's own read of it there
    probe_read(4'd15, w15, saved);
    fill_mem(w15);
    expect_search();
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
    $display("case %-30s table %s first %2d code %2d fail %b done at edge %0d", name,
             table_text(), first, core_code, fail, done_edge);
  endtask

  // a normal calibration: the search finds the lowest passing code and the guard holds
  task automatic calibrate_normal(input string name, input logic [15:0] w15);
    int de;
    calibrate(name, w15, de);
    check(monotonic, $sformatf("the model's passes are not monotonic in code: %s", table_text()));
    check(lowest < 16 && first === 5'(lowest),
          $sformatf("first %0d, lowest passing code %0d", first, lowest));
    check(fail === 1'b0 && core_code === 4'((lowest + 2 > 15) ? 15 : lowest + 2),
          $sformatf("fail %b code %0d: not a calibrated code", fail, core_code));
    check(passes[15] && core.mem[15] === w15, "word 15 not kept: the read at code 15 fails");
  endtask

  // user writes every word then reads it back, checking q and the code the core used; the
  // controller's clock is stopped unless in test mode
  task automatic user_traffic(input logic [3:0] code_exp, input bit clocked);
    logic [15:0] want;
    int g0, e0;
    nops = 0;
    g0 = gated_edges;
    e0 = edges;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk);
      cen_n = 1'b0;
      we = 1'b1;
      a = 4'(i);
      d = 16'hc000 ^ (16'(i) * 16'h1111);
    end
    // a read presented before edge n+1 is on q before edge n+2
    for (int i = 0; i < 17; i++) begin
      @(negedge clk);
      cen_n = (i < 16) ? 1'b0 : 1'b1;
      we = 1'b0;
      a = 4'(i);
      if (i > 0) begin
        #3.9;
        want = passes[code_exp] ? 16'hc000 ^ (16'(i - 1) * 16'h1111) : 16'h0000;
        check(q === want, $sformatf("user read of word %0d at code %0d gave %h, expected %h",
                                    i - 1, code_exp, q, want));
      end
    end
    user_idle();
    check(nops == 32, $sformatf("%0d user ops reached the core, expected 32", nops));
    for (int i = 0; i < 32 && i < nops; i++)
      check(log_code[i] == code_exp, "user op at a code other than the calibrated one");
    check(core_code === code_exp, "code moved during user traffic");
    check(done === 1'b1, "done fell during user traffic");
    check(clk_en === clocked, $sformatf("clk_en %b during user traffic", clk_en));
    check(gated_edges - g0 == (clocked ? edges - e0 : 0),
          $sformatf("%0d gated clock edges in %0d edges of user traffic", gated_edges - g0,
                    edges - e0));
  endtask

  // the verify failure: taps set to tap 0's time, so their codes fail; the fewest such taps,
  // the guard code's own first, for which the search on the table ends in a failed verify
  bit base[16];
  bit forced[16];

  task automatic plan_gives_verify_failure(output bit yes);
    for (int c = 0; c < 16; c++) passes[c] = base[c] && !forced[c];
    expect_search();
    yes = exp_fail && exp_first < 16;
  endtask

  task automatic plan_verify_failure(input int first_base, output bit yes);
    int g;
    for (int c = 0; c < 16; c++) forced[c] = 1'b0;
    g = (first_base + 2 > 15) ? 15 : first_base + 2;
    forced[g] = 1'b1;
    plan_gives_verify_failure(yes);
    if (yes) return;
    forced[g] = 1'b0;
    for (int k = 1; k < 16; k++) begin
      forced[k] = 1'b1;
      plan_gives_verify_failure(yes);
      if (yes) return;
      forced[k] = 1'b0;
    end
    for (int j = 1; j < 16; j++)
      for (int k = j + 1; k < 16; k++) begin
        forced[j] = 1'b1;
        forced[k] = 1'b1;
        plan_gives_verify_failure(yes);
        if (yes) return;
        forced[j] = 1'b0;
        forced[k] = 1'b0;
      end
  endtask

  int    n_corners = 0;
  string corner_name[8];
  string corner_file[8];
  string base_file, tap0, icell, variant, text;
  real   icell_v;
  int    de, normal_edge;
  int    resets_after_done = 0;
  int    g0, n0;
  bit    planned;
  logic [15:0] w, q0;

  initial begin
    // a falling edge, so the controller resets before the first clock edge
    #0.5 rst_n = 1'b0;

    if (!$value$plusargs("corners=%d", n_corners)) n_corners = 0;
    for (int i = 0; i < n_corners && i < 8; i++) begin
      if (!$value$plusargs($sformatf("corner%0d=%%s", i), text)) text = $sformatf("corner %0d", i);
      corner_name[i] = text;
      if (!$value$plusargs($sformatf("params%0d=%%s", i), text)) text = "";
      corner_file[i] = text;
    end
    cur = "set-up";
    check(n_corners >= 1 && n_corners <= 8, $sformatf("%0d model corners given", n_corners));
    for (int i = 0; i < n_corners && i < 8; i++)
      check(corner_file[i] != "", $sformatf("no parameter file for %s", corner_name[i]));
    if (errors > 0) begin
      $display("failures = %0d", errors);
      $display("cases = %0d", cases);
      $display("checks = %0d", checks);
      $finish;
    end
    base_file = corner_file[0];

    // normal calibration at each model corner
    for (int i = 0; i < n_corners; i++) begin
      use_params(corner_file[i]);
      calibrate_normal($sformatf("%s", corner_name[i]), 16'h1234 + 16'(i));
      if (i == 0) normal_edge = done_edge;
    end

    // no code passes: the cell current a ten-thousandth of the base corner's
    cur = "no code passes";
    icell = param_text(base_file, "i_cell_ua");
    check($sscanf(icell, "%f", icell_v) == 1, $sformatf("i_cell_ua '%s' in %s", icell, base_file));
    change_name[0] = "i_cell_ua";
    change_value[0] = $sformatf("%g", icell_v * 1e-4);
    n_changes = 1;
    variant = "variant_no_pass.params";
    write_variant(base_file, variant);
    use_params(variant);
    check(lowest == 16, $sformatf("the variant still passes: %s", table_text()));
    calibrate("no code passes", 16'h0f0f, de);
    check(fail === 1'b1 && first === 5'd16 && core_code === 4'd15, "no pass not flagged");

    // verify fails: taps shortened to tap 0's time where the search never looks
    cur = "verify fails";
    use_params(base_file);
    for (int c = 0; c < 16; c++) base[c] = passes[c];
    plan_verify_failure(lowest, planned);
    check(planned, $sformatf("no set of one or two short taps makes the verify fail on %s",
                             table_text()));
    tap0 = param_text(base_file, "t_sae_ns_0");
    check(tap0 != "", $sformatf("no t_sae_ns_0 in %s", base_file));
    n_changes = 0;
    for (int c = 0; c < 16; c++)
      if (forced[c]) begin
        change_name[n_changes] = $sformatf("t_sae_ns_%0d", c);
        change_value[n_changes] = tap0;
        n_changes = n_changes + 1;
      end
    variant = "variant_verify.params";
    write_variant(base_file, variant);
    use_params(variant);
    for (int c = 0; c < 16; c++)
      check(passes[c] == (base[c] && !forced[c]),
            $sformatf("code %0d: the variant's table %s is not as planned", c, table_text()));
    calibrate("verify fails", 16'h4321, de);
    check(fail === 1'b1 && first !== 5'd16 && core_code === 4'd15, "verify failure not flagged");
    cur = "verify fails, user traffic";
    user_traffic(4'd15, 1'b0);

    // first pass at 14: taps 0 to 13 at tap 0's time, so the guard saturates at code 15
    cur = "guard saturates";
    use_params(base_file);
    n_changes = 0;
    for (int c = 1; c < 14; c++) begin
      change_name[n_changes] = $sformatf("t_sae_ns_%0d", c);
      change_value[n_changes] = tap0;
      n_changes = n_changes + 1;
    end
    variant = "variant_saturate.params";
    write_variant(base_file, variant);
    use_params(variant);
    check(lowest == 14 && passes[15], $sformatf("the variant's table %s does not pass from 14",
                                                table_text()));
    calibrate("guard saturates", 16'h6996, de);
    check(fail === 1'b0 && first === 5'd14 && core_code === 4'd15, "guard not saturated at 15");

    // back to the base corner for the rest
    use_params(base_file);

    // word 15 holding the patterns themselves, or nothing
    calibrate_normal("word 15 = 0xaaaa", 16'haaaa);
    calibrate_normal("word 15 = 0x5555", 16'h5555);
    calibrate_normal("word 15 = 0x0000", 16'h0000);
    calibrate_normal("word 15 = 0xffff", 16'hffff);

    // user access after done, at the calibrated code; the clock gate stays shut throughout
    calibrate_normal("user traffic", 16'hbeef);
    user_traffic(core_code, 1'b0);

    // cen high after done: we, a and d toggle, nothing reaches the core and q holds
    calibrate_normal("cen high after done", 16'h3c3c);
    nops = 0;
    q0 = q;
    for (int i = 0; i < 16; i++) begin
      @(negedge clk);
      cen_n = 1'b1;
      we = i[0];
      a = 4'(i);
      d = ~16'(i);
    end
    @(negedge clk) user_idle();
    repeat (2) @(posedge clk);
    #1;
    check(nops == 0, $sformatf("%0d ops with cen high", nops));
    check(q === q0, "q moved with cen high");
    for (int i = 0; i < 15; i++)
      check(core.mem[i] === init_word(i), $sformatf("word %0d changed with cen high", i));
    check(core.mem[15] === 16'h3c3c, "word 15 changed with cen high");

    // clock gate: shut after done, open at once in reset, shut again after the next done
    calibrate_normal("clock gate", 16'h7e7e);
    g0 = gated_edges;
    repeat (20) @(posedge clk);
    #1;
    check(clk_en === 1'b0 && gated_edges == g0,
          $sformatf("clk_en %b, %0d gated edges in 20 after done", clk_en, gated_edges - g0));
    enter_reset(4);
    check(clk_en === 1'b1, "reset does not open the clock gate");
    expect_search();
    leave_reset();
    user_idle();
    g0 = gated_edges;
    wait_done(60);
    check(done === 1'b1 && gated_edges - g0 == done_edge,
          $sformatf("%0d gated edges to done at edge %0d", gated_edges - g0, done_edge));
    check(core_code === 4'(exp_code) && fail === exp_fail, "second calibration's result");
    g0 = gated_edges;
    repeat (20) @(posedge clk);
    #1;
    check(clk_en === 1'b0 && gated_edges == g0, "clock gate open after the second done");

    // reset at every edge of a calibration (and after it), then a full calibration
    for (int k = 0; k <= 32; k++) begin
      begin_case($sformatf("reset after %0d edges", k));
      fill_mem(16'h2468);
      tm = 1'b0;
      enter_reset(3);
      leave_reset();
      repeat (k) @(posedge clk);
      user_idle();
      #0.5;
      // past done the gate is shut, and the reset must open it
      if (done === 1'b1) begin
        resets_after_done = resets_after_done + 1;
        check(clk_en === 1'b0, "clock gate open after done");
      end
      enter_reset(2);
      check(fail === 1'b0 && first === 5'd16, "status not cleared by reset");
      w = core.mem[15];
      expect_search();
      leave_reset();
      wait_done(60);
      check(done_edge == 5 + 4 * exp_n && first === 5'(exp_first) &&
            core_code === 4'(exp_code) && fail === 1'b0,
            $sformatf("after reset: done edge %0d first %0d code %0d fail %b", done_edge, first,
                      core_code, fail));
      check(core.mem[15] === w, "word 15 changed by the second calibration");
      check_sequence(w);
    end
    cur = "reset at each edge";
    check(resets_after_done == 33 - normal_edge,
          $sformatf("%0d resets after done", resets_after_done));
    $display("case reset at each of edges 0..32, then a full calibration; %0d resets after done",
             resets_after_done);

    // tm at reset: done at once, code = registered tcode, no calibration
    begin_case("tm at reset");
    fill_mem(16'h1357);
    tm = 1'b1;
    tcode = 4'd9;
    enter_reset(3);
    leave_reset();
    user_idle();
    wait_done(60);
    check(done_edge == 3, $sformatf("tm: done at edge %0d, expected 3", done_edge));
    check(fail === 1'b0 && first === 5'd16 && core_code === 4'd9, "tm: status or code");
    check(clk_en === 1'b1, "tm: clock gate shut after done");
    check(nops == 0, $sformatf("tm: %0d core ops without user access", nops));
    @(negedge clk) tcode = 4'd4;
    @(posedge clk) #0.1;
    check(core_code === 4'd4, "tm: code does not follow tcode at the next edge");
    @(negedge clk) tm = 1'b0;
    repeat (40) @(posedge clk);
    #1;
    check(done === 1'b1 && core_code === 4'd4 && nops == 0, "tm dropped: calibration started");
    @(negedge clk) tcode = 4'd11;
    @(posedge clk) #0.1;
    check(core_code === 4'd11, "tm dropped: code no longer follows tcode");
    check(core.mem[15] === 16'h1357, "tm: word 15 touched");
    user_traffic(4'd11, 1'b1);
    tcode = 4'd2;
    @(posedge clk) #0.1;
    user_traffic(4'd2, 1'b1);
    $display("case %-30s done at edge 3, code follows tcode, tm changes ignored", "tm at reset");

    // tm raised during calibration and after it: ignored
    begin_case("tm raised mid-calibration");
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
    check(core_code === 4'(exp_code) && fail === 1'b0 && first === 5'(exp_first),
          "tm mid-calibration changed the result");
    check_sequence(16'h9999);
    repeat (3) @(posedge clk);
    #0.1;
    check(core_code === 4'(exp_code), "tm after done changed the code");
    check(clk_en === 1'b0, "tm raised after release opened the clock gate");
    tm = 1'b0;

    // tm dropped during reset, before release: calibrates
    begin_case("tm low at release");
    fill_mem(16'h0001);
    expect_search();
    tm = 1'b1;
    enter_reset(3);
    tm = 1'b0;
    leave_reset();
    user_idle();
    wait_done(60);
    check(done_edge == 5 + 4 * exp_n && core_code === 4'(exp_code) && fail === 1'b0,
          "tm low at release");
    check_sequence(16'h0001);

    cur = "whole run";
    check(ops_in_reset == 0, $sformatf("%0d core ops at edges in reset", ops_in_reset));
    check(bad_ops == 0, $sformatf("%0d ops with an unknown field", bad_ops));
    // one for each corner; no pass, verify, saturation, four words 15, user traffic, cen high,
    // clock gate; 33 resets; three of test mode
    check(cases == n_corners + 46, $sformatf("%0d cases of %0d", cases, n_corners + 46));
    $display("normal calibration (%s): done at edge %0d of budget %0d", corner_name[0],
             normal_edge, BUDGET);
    $display("failures = %0d", errors);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $finish;
  end

  initial begin
    #3000000;
    $display("FAIL [%s] time-out", cur);
    $display("failures = %0d", errors + 1);
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
