`timescale 1ns / 1ps
// wordline 15: opened by the decoder a fixed time after CLK, closed by the tap that SAE follows
module wordline;

  real t_clk_wl_ns;    // ns, CLK 50% to wordline 50% rise
  real t_wl_close_ns;  // ns, SAE 50% to wordline 50% fall (negative: the wordline falls first)
  real t_wl_edge_ns;   // ns, 10% to 90% rise: a shorter pulse never opens the cells
  bit  given[3];

  function automatic bit set(input string name, input real value);
    if (name == "t_clk_wl_ns") begin
      t_clk_wl_ns = value;
      given[0] = 1'b1;
    end
    else if (name == "t_wl_close_ns") begin
      t_wl_close_ns = value;
      given[1] = 1'b1;
    end
    else if (name == "t_wl_edge_ns") begin
      t_wl_edge_ns = value;
      given[2] = 1'b1;
    end
    else return 1'b0;
    return 1'b1;
  endfunction

  function automatic string missing();
    if (!given[0]) return "t_clk_wl_ns";
    if (!given[1]) return "t_wl_close_ns";
    if (!given[2]) return "t_wl_edge_ns";
    return "";
  endfunction

  function automatic real rise();
    return t_clk_wl_ns;
  endfunction

  function automatic real fall(input real t_sae);
    return t_sae + t_wl_close_ns;
  endfunction

  function automatic bit opens(input real t_sae);
    return fall(t_sae) - rise() > t_wl_edge_ns;
  endfunction

endmodule
