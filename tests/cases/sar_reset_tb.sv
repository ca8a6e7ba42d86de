// Icarus check of sar_cal: no output may be unknown (X or Z) once reset has
// been applied with the clock running, through the search and after done.
// Also counts clock pulses after done (the flops' gated clock and cmp_clk),
// which must be none (design review F6).
// Prints unknown_outputs = N and clock_pulses_after_done = N (bench sar_reset of
// signoff/amp.toml judges the first; make sar-smoke requires both to be 0). Exits non-zero when
// it cannot count: done never rose, so the window after done was not observed.
`timescale 1ns / 10ps

module sar_reset_tb;
  logic       clk = 1'b0, rst_n, dec = 1'b0;  // rst_n starts unknown
  logic [5:0] code;
  logic       done, cmp_clk;
  logic [3:0] avg = 4'd0;        // one decision a bit
  logic [3:0] settle = 4'd0;
  int         unknown = 0, pulses_after_done = 0;

  sar_cal dut (.*);

  always #20 clk = ~clk;         // 25 MHz
  always @(posedge clk) dec <= $urandom_range(1, 0);

  always @(posedge dut.gclk or posedge cmp_clk) if (done === 1'b1) pulses_after_done++;

  // Sample every 5 ns from the end of the first clock period under reset.
  initial begin
    #45;
    repeat (200) begin
      if ((^{code, done, cmp_clk}) === 1'bx) unknown++;  // any X or Z bit
      #5;
    end
  end

  initial begin
    #1 rst_n = 1'b0;             // power-on reset, clock running
    #112 rst_n = 1'b1;           // released off the clock edges
    #900;
    $display("sar_reset: %0d samples, done %b, code %b", 200, done, code);
    if (done !== 1'b1) $fatal(1, "sar_reset: done never rose; nothing counted after done");
    $display("unknown_outputs = %0d", unknown);
    $display("clock_pulses_after_done = %0d", pulses_after_done);
    $finish;
  end
endmodule
