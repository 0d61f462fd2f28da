// tb_reset: the calibration logic's outputs after reset from power-up (Icarus, iverilog -g2012).
//
// Every register of rtl/kscc_cal.sv starts unknown (Icarus starts every variable at x). Three instances,
// each from power-up:
//   u_clk      rst_n low from time 0 with no edge on it (a declaration's initial value), the 1.2 MHz clock
//              running, cmp 0
//   u_clk_x    the same with cmp unknown (x) while rst_n is low, 0 after release
//   u_async    rst_n unknown at power-up, low from 10 ns (an x-to-0 edge), its clock still until the others
//              are read, cmp unknown while rst_n is low: the asynchronous reset alone
// The outputs (s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, servo_hold, done, err: 24 bits) are read at these
// times:
//   u_clk, u_clk_x: after the first two clock edges in reset, just before release (after 5 edges), and 3
//   clocks after release; u_async: at 300 ns (rst_n low, no clock edge yet), then as u_clk once its clock
//   runs.
// Each read prints its unknown (x or z) bits; the last line is `unknown_outputs = N`, N the unknown bits
// over every read.
`timescale 1ns / 1ps
module tb_reset;
  localparam real T_CLK = 1.0e3 / 1.2;  // ns, 1.2 MHz

  logic clk = 1'b0, clk_a = 1'b0;
  bit   run_a = 1'b0;
  always #(T_CLK / 2.0) clk = ~clk;
  always #(T_CLK / 2.0) if (run_a) clk_a = ~clk_a;

  logic rst_n = 1'b0;       // low from power-up, no edge
  logic rst_n_x = 1'b0;
  logic rst_n_a;            // x at power-up
  logic cmp_x;              // x during reset
  logic cmp_a;

  logic [23:0] out0, out1, out2;
  wire  [4:0]  s_a0, s_b0, s_a1, s_b1, s_a2, s_b2;
  wire  [3:0]  r_a0, r_b0, r_a1, r_b1, r_a2, r_b2;
  wire         pr0, ps0, pc0, h0, d0, e0, pr1, ps1, pc1, h1, d1, e1, pr2, ps2, pc2, h2, d2, e2;

  kscc_cal u_clk   (.clk(clk),   .rst_n(rst_n),   .cmp(1'b0),  .s_a(s_a0), .s_b(s_b0), .r_a(r_a0), .r_b(r_b0),
                    .pk_rst(pr0), .pk_sel(ps0), .cmp_clk(pc0), .servo_hold(h0), .done(d0), .err(e0));
  kscc_cal u_clk_x (.clk(clk),   .rst_n(rst_n_x), .cmp(cmp_x), .s_a(s_a1), .s_b(s_b1), .r_a(r_a1), .r_b(r_b1),
                    .pk_rst(pr1), .pk_sel(ps1), .cmp_clk(pc1), .servo_hold(h1), .done(d1), .err(e1));
  kscc_cal u_async (.clk(clk_a), .rst_n(rst_n_a), .cmp(cmp_a), .s_a(s_a2), .s_b(s_b2), .r_a(r_a2), .r_b(r_b2),
                    .pk_rst(pr2), .pk_sel(ps2), .cmp_clk(pc2), .servo_hold(h2), .done(d2), .err(e2));

  assign out0 = {s_a0, s_b0, r_a0, r_b0, pr0, ps0, pc0, h0, d0, e0};
  assign out1 = {s_a1, s_b1, r_a1, r_b1, pr1, ps1, pc1, h1, d1, e1};
  assign out2 = {s_a2, s_b2, r_a2, r_b2, pr2, ps2, pc2, h2, d2, e2};

  int unknown = 0;
  int reads = 0;

  task automatic read(input string who, input string when, input logic [23:0] v);
    int n;
    n = 0;
    for (int k = 0; k < 24; k++) if (v[k] !== 1'b0 && v[k] !== 1'b1) n++;
    unknown += n;
    reads++;
    $display("%s %s: %0d unknown of 24 ({s_a, s_b, r_a, r_b, pk_rst, pk_sel, cmp_clk, servo_hold, done, err} %b)",
             who, when, n, v);
  endtask

  initial begin
    cmp_x = 1'bx;
    cmp_a = 1'bx;
    rst_n_a = 1'bx;
    #10 rst_n_a = 1'b0;
    // u_async at 300 ns: rst_n low since 10 ns, its clock not started
    #290;
    read("u_async", "300 ns, rst_n low, no clock edge", out2);
    // two clock edges in reset (the first rising edge is at T_CLK / 2)
    @(negedge clk); @(negedge clk);
    read("u_clk", "after 2 clock edges in reset", out0);
    read("u_clk_x", "after 2 clock edges in reset", out1);
    repeat (3) @(negedge clk);
    read("u_clk", "before release", out0);
    read("u_clk_x", "before release", out1);
    rst_n = 1'b1;
    rst_n_x = 1'b1;
    cmp_x = 1'b0;
    repeat (3) @(negedge clk);
    read("u_clk", "3 clocks after release", out0);
    read("u_clk_x", "3 clocks after release", out1);
    // u_async's clock starts now
    run_a = 1'b1;
    repeat (2) @(negedge clk_a);
    read("u_async", "after 2 clock edges in reset", out2);
    repeat (3) @(negedge clk_a);
    read("u_async", "before release", out2);
    rst_n_a = 1'b1;
    cmp_a = 1'b0;
    repeat (3) @(negedge clk_a);
    read("u_async", "3 clocks after release", out2);
    if (reads != 10) $fatal(1, "tb_reset: %0d reads of 10", reads);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
