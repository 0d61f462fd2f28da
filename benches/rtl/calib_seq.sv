// calib_seq: the calibration bench's sequencer (bench code, not product). Clocked by the bench's
// 1.2 MHz clock (8 clocks a drive period), it switches the panel's mismatch and touch, holds the
// channel's logic in reset, and numbers the measurement windows on win[2:0] for the post script:
//   1 matched panel, codes 0            2 the same with the 40 fF touch
//   3 12 % mismatch in, before calibration
//   4 after calibration (done)           5 the same with the touch
// Every window is two whole drive periods. A switch (touch, mismatch) moves one clock after the window
// before it has closed, never on the clock edge that closes it: on the same edge, the post script's last
// sample of the window (50 ns grid) could catch the switching spike of the panel (33.6 pF or 40 fF
// switched onto an electrode at up to 2.85 V), which read about 8 % into the touch reference (design
// review R16). Each window follows its switch by 2 7/8 periods of settling (4.8 time constants of the CA's
// RFB CFB). After done, window 4 waits 16 periods (107 us): the final codes move the driver's differential
// DC, and the CA's DC servo settles from that with a time constant of about 25 us; at 3 periods the
// baseline still moved 0.1 mV a period and read the touch 10 % low at ss_cold (calib run at ss_cold,
// heavy = 1: touch ratio 0.77). fin rises one clock after window 5 closes, so the record holds the whole
// window (on the closing clock, the run stopped 86 ns short of its two periods), or after TIMEOUT clocks
// if done never rises (the post script then finds windows 4 and 5 missing).
`timescale 1ns / 1ps
module calib_seq #(
    parameter int P       = 8,      // clocks a drive period
    parameter int S       = 20,     // drive periods from the start to window 1 (133 us): the CA's DC
                                    // servo settles from power-up in 75..103 us over the corners with
                                    // 1.6 V of driver DC (benches/stab_servo.sp), so the touch reference
                                    // and everything after it see a settled channel, mismatch or not
    parameter int A       = 16,     // drive periods from done to window 4 (107 us, about 4 time
                                    // constants of the DC servo's settling after the final codes)
    parameter int TIMEOUT = 10800   // 9 ms
) (
    input  logic       clk,
    input  logic       done,
    output logic       rst_n,       // to the calibration logic
    output logic       mis_on,      // 12 % mismatch switch
    output logic       touch_on,    // touch switch
    output logic [2:0] win,
    output logic       fin
);
  int unsigned n = 0;       // clocks since the start
  int unsigned d = 0;       // clocks since done
  logic seen_done = 1'b0;

  initial begin
    rst_n = 1'b0; mis_on = 1'b0; touch_on = 1'b0; win = 3'd0; fin = 1'b0;
  end

  always @(posedge clk) begin
    n <= n + 1;
    if (done) seen_done <= 1'b1;
    if (seen_done) d <= d + 1;
    // before calibration: start-up S periods, window 1, touch, window 2, mismatch, window 3 (a switch one
    // clock after the window it follows), then reset released
    win      <= (n >= S*P      && n < (S+2)*P)  ? 3'd1 :
                (n >= (S+5)*P  && n < (S+7)*P)  ? 3'd2 :
                (n >= (S+10)*P && n < (S+12)*P) ? 3'd3 :
                (seen_done && d >= A*P     && d < (A+2)*P) ? 3'd4 :
                (seen_done && d >= (A+5)*P && d < (A+7)*P) ? 3'd5 : 3'd0;
    touch_on <= (n >= (S+2)*P + 1 && n < (S+7)*P + 1) || (seen_done && d >= (A+2)*P + 1);
    mis_on   <= (n >= (S+7)*P + 1);
    rst_n    <= (n >= (S+12)*P);
    fin      <= (seen_done && d >= (A+7)*P + 1) || (n >= TIMEOUT);
  end
endmodule
