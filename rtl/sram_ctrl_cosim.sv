// sram_ctrl for d_cosim: one input and one output vector, since vlnggen reorders ports.
// d_cosim takes an instance's node list msb first: node 0 of [ ... ] is bit 44 of vin, and
// node 0 of the output list is bit 32 of vout (seen in an ngspice run).
//
//   vin  bits  | signal        vout bits | signal
//   44         | clk           32        | core_cen_n
//   43         | rst_n         31        | core_we
//   42         | cen_n         30:27     | core_a[3:0]
//   41         | we            26:11     | core_d[15:0]
//   40:37      | a[3:0]        10:7      | core_code[3:0]
//   36:21      | d[15:0]       6         | done
//   20         | tm            5         | fail
//   19:16      | tcode[3:0]    4:0       | first[4:0]
//   15:0       | q[15:0]
module sram_ctrl_cosim (
    input  logic [44:0] vin,
    output logic [32:0] vout
);

  sram_ctrl u_ctrl (
      .clk       (vin[44]),
      .rst_n     (vin[43]),
      .cen_n     (vin[42]),
      .we        (vin[41]),
      .a         (vin[40:37]),
      .d         (vin[36:21]),
      .tm        (vin[20]),
      .tcode     (vin[19:16]),
      .q         (vin[15:0]),
      .core_cen_n(vout[32]),
      .core_we   (vout[31]),
      .core_a    (vout[30:27]),
      .core_d    (vout[26:11]),
      .core_code (vout[10:7]),
      .done      (vout[6]),
      .fail      (vout[5]),
      .first     (vout[4:0])
  );

endmodule
