`timescale 1ns / 1ps
// behavioural sky130_fd_sc_hd__dlclkp: the enable passes while clk is low, and gclk is clk and
// the latched enable
module clock_gate_model (
    input  logic clk,
    input  logic gate,
    output logic gclk
);

  logic enable;

  always_latch begin
    if (!clk) enable = gate;
  end

  assign gclk = clk && enable;

endmodule
