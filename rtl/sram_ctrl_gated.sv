// sram_ctrl behind its clock gate, as the macro wires them: the kit's integrated clock gate takes
// CLK and clk_en, and its GCLK clocks the controller. top of the stock flow's run (make flow).
module sram_ctrl_gated (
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

  logic gclk;

  sky130_fd_sc_hd__dlclkp_4 u_gate (
      .CLK  (clk),
      .GATE (clk_en),
      .GCLK (gclk)
  );

  sram_ctrl u_ctrl (
      .clk       (gclk),
      .rst_n     (rst_n),
      .tm        (tm),
      .tcode     (tcode),
      .q         (q),
      .cal_cen_n (cal_cen_n),
      .cal_we    (cal_we),
      .cal_a     (cal_a),
      .cal_d     (cal_d),
      .core_code (core_code),
      .done      (done),
      .fail      (fail),
      .first     (first),
      .clk_en    (clk_en)
  );

endmodule
