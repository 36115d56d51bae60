`timescale 1ns / 1ps
// bitline split: the cell current into C_bit while the wordline is up, delayed by the wordline's
// own rise; dv = I_cell / C_bit * (t - t_on) with uA / fF = mV / ps
module bitline;

  real i_cell_ua;      // uA, read current of the cell through the pass gate
  real c_bit_ff;       // fF, bitline capacitance
  real t_bl_start_ns;  // ns, wordline 50% to the cell current's effective start (and stop)
  bit  given[3];

  function automatic bit set(input string name, input real value);
    if (name == "i_cell_ua") begin
      i_cell_ua = value;
      given[0] = 1'b1;
    end
    else if (name == "c_bit_ff") begin
      c_bit_ff = value;
      given[1] = 1'b1;
    end
    else if (name == "t_bl_start_ns") begin
      t_bl_start_ns = value;
      given[2] = 1'b1;
    end
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic string missing();
    if (!given[0]) return "i_cell_ua";
    if (!given[1]) return "c_bit_ff";
    if (!given[2]) return "t_bl_start_ns";
    return "";
  endfunction

  // mV per ns
  function automatic real slew();
    return i_cell_ua / c_bit_ff * 1.0e3;
  endfunction

  // the cell current flows from on to off (ns after CLK), if the wordline opens at all
  function automatic real on(input real t_rise);
    return t_rise + t_bl_start_ns;
  endfunction

  function automatic real off(input real t_rise, input real t_fall, input bit opens);
    return opens ? t_fall + t_bl_start_ns : on(t_rise);
  endfunction

  // split in mV at t
  function automatic real split(input real t, input real t_on, input real t_off);
    if (t <= t_on) return 0.0;
    return slew() * (((t < t_off) ? t : t_off) - t_on);
  endfunction

endmodule
