`timescale 1ns / 1ps
// PMOS isolation into the sense amplifier: SO and SOB follow the bitline split through a
// first-order lag t_iso and settle at a share k_iso of it. For the ramp s (t - t_on) up to t_off:
//   dv_so = k s ((t - t_on) - t_iso (1 - exp(-(t - t_on) / t_iso)))             t_on < t < t_off
//   dv_so = k s (t_off - t_on) + (dv_so(t_off) - k s (t_off - t_on)) exp(-(t - t_off) / t_iso)
module isolation;

  real k_iso;      // settled share of the bitline split on SO and SOB
  real t_iso_ns;   // ns, time constant of the lag
  bit  given[2];

  function automatic bit set(input string name, input real value);
    if (name == "k_iso") begin
      k_iso = value;
      given[0] = 1'b1;
    end
    else if (name == "t_iso_ns") begin
      t_iso_ns = value;
      given[1] = 1'b1;
    end
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic string missing();
    if (!given[0]) return "k_iso";
    if (!given[1]) return "t_iso_ns";
    return "";
  endfunction

  // split on SO and SOB in mV at t, for a bitline slew in mV/ns from t_on to t_off
  function automatic real split(input real t, input real slew, input real t_on, input real t_off);
    real ramp, settled, at_off;
    if (t <= t_on || t_off <= t_on) return 0.0;
    ramp = ((t < t_off) ? t : t_off) - t_on;
    at_off = k_iso * slew * (ramp - t_iso_ns * (1.0 - $exp(-ramp / t_iso_ns)));
    if (t <= t_off) return at_off;
    settled = k_iso * slew * (t_off - t_on);
    return settled + (at_off - settled) * $exp(-(t - t_off) / t_iso_ns);
  endfunction

endmodule
