`timescale 1ns / 1ps
// latch sense amplifier: resolves the right way when its input split exceeds its offset, in a
// time that grows with the log of the split it starts from (regeneration)
//   t_resolve = t_sa + tau_sa ln(v_sa_ref / dv_so)
module sense_amp;

  real v_os_mv;      // mV, input offset (either sign)
  real t_sa_ns;      // ns, SAE 50% to the falling SO or SOB 50% at a split of v_sa_ref_mv
  real tau_sa_ns;    // ns, regeneration time constant
  real v_sa_ref_mv;  // mV, split at which t_sa_ns holds
  bit  given[4];

  function automatic bit set(input string name, input real value);
    if (name == "v_os_mv") begin
      v_os_mv = value;
      given[0] = 1'b1;
    end
    else if (name == "t_sa_ns") begin
      t_sa_ns = value;
      given[1] = 1'b1;
    end
    else if (name == "tau_sa_ns") begin
      tau_sa_ns = value;
      given[2] = 1'b1;
    end
    else if (name == "v_sa_ref_mv") begin
      v_sa_ref_mv = value;
      given[3] = 1'b1;
    end
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic string missing();
    if (!given[0]) return "v_os_mv";
    if (!given[1]) return "t_sa_ns";
    if (!given[2]) return "tau_sa_ns";
    if (!given[3]) return "v_sa_ref_mv";
    return "";
  endfunction

  function automatic bit resolves(input real dv_so);
    return dv_so > v_os_mv;
  endfunction

  function automatic real resolve(input real dv_so);
    return t_sa_ns + tau_sa_ns * $ln(v_sa_ref_mv / dv_so);
  endfunction

endmodule
