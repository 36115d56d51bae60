`timescale 1ns / 1ps
// reset test for sram_ctrl in Icarus (benches/logic.tcl runs it): every register starts unknown,
// the clock runs and the inputs are known; after rst_n falls, every output bit is sampled 0.5 ns
// after each clock edge until four edges past done, and each unknown bit is counted. Prints
// "reset_unknowns = N" and "reset_samples = N"; exits non-zero when a reset does not act at once
// or done does not come within 40 edges of the release.

// the controller, its clock gate and a core that passes reads at codes from THRESHOLD up (a
// failing read gives 0, as the read-path model's); the user's pins stay idle
module reset_unit #(
    parameter string NAME      = "",
    parameter int    THRESHOLD = 5,
    parameter bit    TM        = 1'b0,
    parameter bit    AGAIN     = 1'b0,  // a second reset after done, released while gated
    parameter bit    PULSE     = 1'b0   // the first reset a pulse within one clock-high phase
) (
    input logic clk
);

  logic        rst_n = 1'b1;
  logic        tm = TM;
  logic [3:0]  tcode = 4'd6;
  logic [15:0] q = 16'h0000;
  logic        cal_cen_n, cal_we, done, fail, clk_en, gclk, core_cen_n;
  logic [3:0]  cal_a, core_code;
  logic [15:0] cal_d;
  logic [4:0]  first;

  clock_gate_model gate (.clk, .gate(clk_en), .gclk);

  sram_ctrl dut (
      .clk(gclk), .rst_n, .tm, .tcode, .q,
      .cal_cen_n, .cal_we, .cal_a, .cal_d, .core_code, .done, .fail, .first, .clk_en
  );

  assign core_cen_n = done ? 1'b1 : cal_cen_n;

  logic [15:0] mem[16];

  initial for (int i = 0; i < 16; i++) mem[i] = 16'h0f00 + 16'(i);

  always @(posedge clk) begin
    logic [15:0] v;
    if (core_cen_n === 1'b0 && cal_we === 1'b1) begin
      mem[cal_a] = cal_d;
    end else if (core_cen_n === 1'b0 && cal_we === 1'b0) begin
      v = ({1'b0, core_code} >= 5'(THRESHOLD)) ? mem[cal_a] : 16'h0000;
      fork
        #1.5 q = v;
      join_none
    end
  end

  logic [33:0] outs;
  assign outs = {cal_cen_n, cal_we, cal_a, cal_d, core_code, done, fail, first, clk_en};

  int unknowns = 0;
  int samples = 0;
  int failures = 0;
  bit watching = 1'b0;
  bit finished = 1'b0;

  // unknown output bits 0.5 ns after each clock edge while watching
  task automatic sample();
    int n;
    n = 0;
    for (int b = 0; b < 34; b++)
      if (outs[b] === 1'bx || outs[b] === 1'bz) n++;
    if (n > 0)
      $display("reset test %s: %0d unknown output bits at %0t: %b", NAME, n, $realtime, outs);
    unknowns = unknowns + n;
    samples = samples + 1;
  endtask

  always @(clk) begin
    #0.5;
    if (watching) sample();
  end

  task automatic fault(input string msg);
    failures = failures + 1;
    $display("FAIL reset test %s: %s", NAME, msg);
  endtask

  // the reset's values at once: port idle, code 15, status clear, clock gate open
  task automatic check_acts();
    #0.2;
    if (!(cal_cen_n === 1'b1 && core_code === 4'd15 && done === 1'b0 && fail === 1'b0 &&
          first === 5'd16 && clk_en === 1'b1))
      fault($sformatf("the reset does not act at %0t: %b", $realtime, outs));
    sample();
  endtask

  // a reset held over n edges from a low phase, or a pulse within one high phase; then watch
  // until four edges past done
  task automatic reset_and_watch(input bit pulse, input int n, input bit fail_exp);
    int edges;
    if (pulse) begin
      @(posedge clk);
      #1 rst_n = 1'b0;
      watching = 1'b1;
      check_acts();
      #1 rst_n = 1'b1;
    end else begin
      @(negedge clk);
      #1 rst_n = 1'b0;
      watching = 1'b1;
      check_acts();
      repeat (n) @(posedge clk);
      @(negedge clk);
      #1 rst_n = 1'b1;
    end
    edges = 0;
    while (done !== 1'b1 && edges < 40) begin
      @(posedge clk);
      edges++;
      #1;
    end
    if (done !== 1'b1) fault($sformatf("done is %b 40 edges after the release", done));
    else if (fail !== fail_exp) fault($sformatf("fail is %b", fail));
    else $display("reset test %s: done %0d edges after the release, fail %b, code %0d", NAME,
                  edges, fail, core_code);
    repeat (4) @(posedge clk);
    #1 watching = 1'b0;
  endtask

  initial begin
    // before the first edge the state is unknown, and so are done and the code; the edges
    // before the reset may settle some of it through Icarus's reading of x in if and case
    #0.1;
    if (done !== 1'bx || core_code !== 4'bx)
      fault($sformatf("done %b code %b at the start: the state was not unknown", done, core_code));
    repeat (3) @(posedge clk);
    reset_and_watch(PULSE, 2, THRESHOLD > 15 && !TM);
    if (TM) begin
      // test mode: the clock runs on; tm low at the next release calibrates
      tm = 1'b0;
      reset_and_watch(1'b0, 2, THRESHOLD > 15);
    end
    if (AGAIN) begin
      // shut clock gate, then a reset that is over before the gate can open
      repeat (5) @(posedge clk);
      #1;
      if (clk_en !== 1'b0) fault($sformatf("clk_en is %b after done", clk_en));
      reset_and_watch(1'b1, 0, THRESHOLD > 15);
    end
    finished = 1'b1;
  end

endmodule

module logic_reset;

  logic clk = 1'b0;
  always #4 clk = ~clk;

  reset_unit #(.NAME("power-up, calibrates"), .AGAIN(1'b1)) calibrates (.clk);
  reset_unit #(.NAME("power-up, no code passes"), .THRESHOLD(16), .AGAIN(1'b1)) no_pass (.clk);
  reset_unit #(.NAME("power-up, pulse in a high phase"), .PULSE(1'b1)) pulse (.clk);
  reset_unit #(.NAME("power-up, test mode"), .TM(1'b1)) test_mode (.clk);
  reset_unit #(.NAME("power-up, test mode, pulse"), .TM(1'b1), .PULSE(1'b1)) test_pulse (.clk);

  int unknowns, samples, failures;

  initial begin
    wait (calibrates.finished && no_pass.finished && pulse.finished && test_mode.finished &&
          test_pulse.finished);
    unknowns = calibrates.unknowns + no_pass.unknowns + pulse.unknowns + test_mode.unknowns +
               test_pulse.unknowns;
    samples = calibrates.samples + no_pass.samples + pulse.samples + test_mode.samples +
              test_pulse.samples;
    failures = calibrates.failures + no_pass.failures + pulse.failures + test_mode.failures +
               test_pulse.failures;
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_samples = %0d", samples);
    if (failures > 0) $fatal(1, "reset test: %0d failures", failures);
    $finish;
  end

  initial begin
    #20000;
    $display("FAIL reset test: time-out");
    $fatal(1, "reset test: time-out");
  end

endmodule
