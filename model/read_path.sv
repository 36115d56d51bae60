`timescale 1ns / 1ps
// read-path model of the core: words as registers, a read's timing and its pass from the blocks
//   t_access = t_sae(code) + t_resolve(dv_so) + t_latch
//   dv_so from the bitline split I_cell / C_bit (t - t_on) through the isolation's lag, zero when
//   the tap closes the wordline before it has risen; a read passes when dv_so exceeds the offset, and
//   otherwise every bit reads 0
module read_path (
    input  logic        clk,
    input  logic        cen_n,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,
    input  logic [3:0]  code,
    output logic [15:0] q
);

  logic [15:0] mem[16];

  delay_line delay_line ();
  wordline   wordline ();
  bitline    bitline ();
  isolation  isolation ();
  sense_amp  sense_amp ();
  out_latch  out_latch ();

  // the last read
  real t_sae_ns, t_wl_rise_ns, t_wl_fall_ns, dv_bl_mv, dv_so_mv, t_access_ns;
  bit  passed;

  // lines "name = value", with # comments
  task automatic load(input string path);
    int    fd, number, count;
    string line, name, equals, text, rest;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "read_path: no parameter file %s", path);
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      count = $sscanf(line, "%s %s %s %s", name, equals, text, rest);
      if (count <= 0 || name[0] == "#") continue;
      if (count < 3 || equals != "=" || (count == 4 && rest[0] != "#") ||
          $sscanf(text, "%f%s", value, rest) != 1)
        $fatal(1, "read_path: %s line %0d is not 'name = number': %s", path, number, line);
      if (!(delay_line.set(name, value) || wordline.set(name, value) || bitline.set(name, value) ||
            isolation.set(name, value) || sense_amp.set(name, value) || out_latch.set(name, value)))
        $fatal(1, "read_path: %s line %0d: no parameter %s", path, number, name);
    end
    $fclose(fd);
    check_given(path);
  endtask

  task automatic check_given(input string path);
    string absent[6];
    absent[0] = delay_line.missing();
    absent[1] = wordline.missing();
    absent[2] = bitline.missing();
    absent[3] = isolation.missing();
    absent[4] = sense_amp.missing();
    absent[5] = out_latch.missing();
    foreach (absent[i])
      if (absent[i] != "") $fatal(1, "read_path: %s gives no %s", path, absent[i]);
  endtask

  // timing and split of a read of word 15 at a code
  task automatic evaluate(input logic [3:0] c);
    real t_on, t_off;
    t_sae_ns     = delay_line.sae(c);
    t_wl_rise_ns = wordline.rise();
    t_wl_fall_ns = wordline.fall(t_sae_ns);
    t_on         = bitline.on(t_wl_rise_ns);
    t_off        = bitline.off(t_wl_rise_ns, t_wl_fall_ns, wordline.opens(t_sae_ns));
    dv_bl_mv     = bitline.split(t_sae_ns, t_on, t_off);
    dv_so_mv     = isolation.split(t_sae_ns, bitline.slew(), t_on, t_off);
    passed       = sense_amp.resolves(dv_so_mv);
    // a failed read resolves from the offset
    t_access_ns  = t_sae_ns + out_latch.delay() +
                   sense_amp.resolve(passed ? dv_so_mv : sense_amp.v_os_mv);
  endtask

  initial begin
    string path;
    q = 16'h0000;
    if ($value$plusargs("model_params=%s", path)) load(path);
  end

  always @(posedge clk) begin
    if (cen_n === 1'b0 && we === 1'b1) begin
      mem[a] = d;
    end else if (cen_n === 1'b0 && we === 1'b0) begin
      logic [15:0] word;
      real         delay;
      evaluate(code);
      word  = passed ? mem[a] : 16'h0000;
      delay = t_access_ns;
      fork
        #(delay) q = word;
      join_none
    end else if (cen_n !== 1'b1) begin
      $display("read_path: cen_n %b we %b at %t", cen_n, we, $realtime);
    end
  end

endmodule
