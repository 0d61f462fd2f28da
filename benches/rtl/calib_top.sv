// calib_top: what the calibration bench runs in one d_cosim instance (Icarus): the product logic
// kscc_cal, held in reset by the bench sequencer calib_seq until the panel's mismatch is in. One
// input vector and one output vector, in this order, as the deck's d_cosim line lists them.
`timescale 1ns / 1ps
module calib_top (
    input  logic       clk,
    input  logic       cmp,
    output logic [4:0] s_a,
    output logic [4:0] s_b,
    output logic [3:0] r_a,
    output logic [3:0] r_b,
    output logic       pk_rst,
    output logic       pk_sel,
    output logic       cmp_clk,
    output logic       servo_hold,
    output logic       done,
    output logic       rst_n,
    output logic       mis_on,
    output logic       touch_on,
    output logic [2:0] win,
    output logic       fin,
    output logic       err
);
  kscc_cal cal (.clk, .rst_n, .cmp, .s_a, .s_b, .r_a, .r_b, .pk_rst, .pk_sel, .cmp_clk, .servo_hold, .done, .err);
  calib_seq seq (.clk, .done, .rst_n, .mis_on, .touch_on, .win, .fin);

  // progress in the run's log (`make calib-tr` prints these lines while the run goes on): the simulated
  // time and the codes whenever a code or done changes; no effect on the logic or the record
  always @(s_a, s_b, r_a, r_b, done, err) begin
    $display("kscc_cal: %0.3f ms: s_a %0d, s_b %0d, r_a %0d, r_b %0d, done %0d, err %0d",
             $realtime / 1.0e6, s_a, s_b, r_a, r_b, done, err);
    $fflush;
  end
endmodule
