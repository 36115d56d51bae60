`timescale 1ns / 1ps
// the read-path model at one corner: every code, the controller's search, and clocked reads of
// word 15 both ways at the code given by +cal=N (its access from CLK to the last Q bit to move)
module model_tb;

  logic        clk = 1'b0;
  logic        cen_n = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd15;
  logic [15:0] d = 16'h0000;
  logic [3:0]  code = 4'd15;
  logic [15:0] q;

  read_path core (.clk, .cen_n, .we, .a, .d, .code, .q);

  localparam real PERIOD = 8.0;

  always #(PERIOD / 2) clk = ~clk;

  task automatic passes(input int c, output bit passed);
    core.evaluate(4'(c));
    passed = core.passed;
  endtask

  int   cal, lo, hi, mid, first, errors;
  bit   passed;
  real  edge_time, moved, worst_access, least_split;
  logic [15:0] word;

  initial begin
    if (!$value$plusargs("cal=%d", cal) || cal < 0 || cal > 15) $fatal(1, "model_tb: no +cal=0..15");
    #0.001;

    for (int c = 0; c < 16; c++) begin
      core.evaluate(4'(c));
      $display("model code %0d pass %0d dv_bl_mv %.4f dv_so_mv %.4f sae_ns %.5f access_ns %.5f", c,
               core.passed, core.dv_bl_mv, core.dv_so_mv, core.t_sae_ns, core.t_access_ns);
    end

    // the controller's search: the least passing code, then two of guard
    lo = 0;
    hi = 16;
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      passes(mid, passed);
      if (passed) hi = mid;
      else lo = mid + 1;
    end
    first = lo;
    $display("model_first_pass_code = %0d", first);
    $display("model_cal_code = %0d", (first > 13) ? 15 : first + 2);

    // clocked: write a word, then read it back at the code given; Q held the other word
    errors = 0;
    worst_access = 0.0;
    least_split = 1.0e9;
    for (int i = 0; i < 2; i++) begin
      word = i ? 16'h5555 : 16'hAAAA;
      @(negedge clk);
      cen_n = 1'b0;
      we = 1'b1;
      d = word;
      code = 4'(cal);
      @(negedge clk);
      we = 1'b0;
      @(posedge clk);
      edge_time = $realtime;
      moved = -1.0;
      fork
        begin
          @(q);
          moved = $realtime - edge_time;
        end
        #(PERIOD);
      join_any
      disable fork;
      cen_n = 1'b1;
      @(posedge clk);
      if (q !== word || moved <= 0.0) errors++;
      if (moved > worst_access) worst_access = moved;
      if (core.dv_bl_mv < least_split) least_split = core.dv_bl_mv;
    end
    $display("model_access_ns = %.5f", worst_access);
    $display("model_dv_mv = %.4f", least_split);
    $display("model_errors = %0d", errors);
    $finish;
  end

endmodule
