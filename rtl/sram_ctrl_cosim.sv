// sram_ctrl for d_cosim: one input and one output vector, since vlnggen reorders ports.
// d_cosim takes an instance's node list msb first: node 0 of [ ... ] is bit 22 of vin, and
// node 0 of the output list is bit 33 of vout (seen in an ngspice run).
//
//   vin  bits  | signal        vout bits | signal
//   22         | clk           33        | cal_cen_n
//   21         | rst_n         32        | cal_we
//   20         | tm            31:28     | cal_a[3:0]
//   19:16      | tcode[3:0]    27:12     | cal_d[15:0]
//   15:0       | q[15:0]       11:8      | core_code[3:0]
//              |               7         | done
//              |               6         | fail
//              |               5:1       | first[4:0]
//              |               0         | clk_en
module sram_ctrl_cosim (
    input  logic [22:0] vin,
    output logic [33:0] vout
);

  sram_ctrl u_ctrl (
      .clk       (vin[22]),
      .rst_n     (vin[21]),
      .tm        (vin[20]),
      .tcode     (vin[19:16]),
      .q         (vin[15:0]),
      .cal_cen_n (vout[33]),
      .cal_we    (vout[32]),
      .cal_a     (vout[31:28]),
      .cal_d     (vout[27:12]),
      .core_code (vout[11:8]),
      .done      (vout[7]),
      .fail      (vout[6]),
      .first     (vout[5:1]),
      .clk_en    (vout[0])
  );

endmodule
