// tb_points: the behavioural channel model (kscc_chan_bhv) at listed code points, for the comparison with
// the Verilog-A model (tests/logic/va_check.py). Reads +points=FILE, one point a line:
//   s_a s_b r_a r_b heavy mis_frac rp_ohm
// (heavy 1: the mismatch on electrode A, 2: on B), and prints for each
//   point s_a s_b r_a r_b heavy mis_frac rp_ohm: vod V_FUND pin V_PEAK level V_HELD
// with the 150 kHz amplitude of VOP - VON, the peak that the detector sees and its held level. A file that
// can't be read or a line that does not parse stops the run with $fatal (exit non-zero).
`timescale 1ns / 1ps
module tb_points;
  logic [4:0] s_a = '0, s_b = '0;
  logic [3:0] r_a = '0, r_b = '0;
  logic       cmp;
  kscc_chan_bhv ch (.s_a, .s_b, .r_a, .r_b, .pk_rst(1'b0), .pk_sel(1'b0), .cmp_clk(1'b0), .cmp);

  initial begin : run
    string path, line;
    int fd, n, sa, sb, ra, rb, heavy;
    real mis, rp, vod, pin, level, q;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "tb_points: no +points=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_points: can't read %s", path);
    n = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %d %d %d %d %f %f", sa, sb, ra, rb, heavy, mis, rp) != 7)
        $fatal(1, "tb_points: %s: not a point: %s", path, line);
      ch.configure(heavy, mis, rp, rp, ch.cmp_off, ch.md_droop);
      ch.amplitude(sa, sb, ra, rb, vod);
      q   = (vod / ch.ca_vsat) ** 8;
      pin = vod / ((1.0 + q) ** 0.125);
      ch.held(sa, sb, ra, rb, level);
      $display("point %0d %0d %0d %0d %0d %.6f %.3f: vod %.7f pin %.7f level %.7f",
               sa, sb, ra, rb, heavy, mis, rp, vod, pin, level);
      n++;
    end
    if (n == 0) $fatal(1, "tb_points: %s holds no point", path);
    $finish;
  end
endmodule
