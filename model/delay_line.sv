`timescale 1ns / 1ps
// clock to sense enable at each code: the head, the selected tap, the mux and the SAE drivers
module delay_line;

  real t_sae_ns[16];  // ns, CLK 50% to SAE 50%
  bit  given[16];

  function automatic bit set(input string name, input real value);
    int k;
    if ($sscanf(name, "t_sae_ns_%d", k) == 1 && k >= 0 && k < 16 &&
        name == $sformatf("t_sae_ns_%0d", k)) begin
      t_sae_ns[k] = value;
      given[k] = 1'b1;
      return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic string missing();
    for (int k = 0; k < 16; k++)
      if (!given[k]) return $sformatf("t_sae_ns_%0d", k);
    return "";
  endfunction

  function automatic real sae(input logic [3:0] code);
    return t_sae_ns[code];
  endfunction

endmodule
