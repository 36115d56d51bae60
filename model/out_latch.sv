`timescale 1ns / 1ps
// output latch and Q driver into the pin load
module out_latch;

  real t_latch_ns;  // ns, falling SO or SOB 50% to Q 50%
  bit  given;

  function automatic bit set(input string name, input real value);
    if (name != "t_latch_ns") return 1'b0;
    t_latch_ns = value;
    given = 1'b1;
    return 1'b1;
  endfunction

  function automatic string missing();
    return given ? "" : "t_latch_ns";
  endfunction

  function automatic real delay();
    return t_latch_ns;
  endfunction

endmodule
