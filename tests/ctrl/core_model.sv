`timescale 1ns / 1ps
// behavioural core: an op presented after edge n runs at edge n+1 with the code latched with it;
// read data is on q from n+1 + T_ACC until n+2 + T_HOLD, then q goes wrong, so an early or a late
// sample fails. reads at a code below thr, or at bad, come back wrong (pol: 0 flip mask bits,
// 1 mask bits read 0, 2 mask bits read 1).
module core_model #(
    parameter real T_ACC  = 2.0,
    parameter real T_HOLD = 0.5
) (
    input  logic        clk,
    input  logic        cen_n,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [3:0]  code,
    output logic [15:0] q
);

  logic [15:0] mem[16];
  logic [4:0]  thr = 5'd0;
  logic [4:0]  bad = 5'd31;
  logic [1:0]  pol = 2'd0;
  logic [15:0] mask = 16'h0100;

  // log of executed ops
  int          nops = 0;
  logic        log_we[256];
  logic [3:0]  log_a[256];
  logic [15:0] log_d[256];
  logic [3:0]  log_code[256];
  real         log_t[256];

  logic [15:0] last = 16'h0000;
  int          errs = 0;

  function automatic logic [15:0] rd(input logic [15:0] v, input logic [3:0] c);
    if ({1'b0, c} < thr || {1'b0, c} == bad)
      case (pol)
        2'd1:    return v & ~mask;
        2'd2:    return v | mask;
        default: return v ^ mask;
      endcase
    return v;
  endfunction

  function automatic bit passes(input logic [3:0] c);
    return rd(16'hAAAA, c) == 16'hAAAA && rd(16'h5555, c) == 16'h5555;
  endfunction

  initial q = 16'h0000;

  always @(posedge clk) begin
    logic        op_cen_n, op_we;
    logic [3:0]  op_a, op_code;
    logic [15:0] op_d, v;
    op_cen_n = cen_n;
    op_we    = we;
    op_a     = a;
    op_d     = d;
    op_code  = code;
    fork
      begin
        #(T_HOLD) q = last ^ 16'h0f0f;
      end
    join_none
    if (op_cen_n === 1'b0) begin
      if (nops < 256) begin
        log_we[nops]   = op_we;
        log_a[nops]    = op_a;
        log_d[nops]    = op_d;
        log_code[nops] = op_code;
        log_t[nops]    = $realtime;
      end
      nops = nops + 1;
      if (op_we === 1'b1) begin
        mem[op_a] = op_d;
      end else if (op_we === 1'b0) begin
        v = rd(mem[op_a], op_code);
        fork
          begin
            #(T_ACC) q = v;
            last = v;
          end
        join_none
      end else begin
        $display("core_model: we is %b at %t", op_we, $realtime);
        errs = errs + 1;
      end
    end else if (op_cen_n !== 1'b1) begin
      $display("core_model: cen_n is %b at %t", op_cen_n, $realtime);
      errs = errs + 1;
    end
  end

endmodule
