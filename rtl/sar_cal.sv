// sar_cal: start-up offset search of one twinpair stage.
//
// MSB-first binary search over the 6-bit trim code, with N counted comparator decisions a bit.
// Analog convention: a higher code pushes (outp - outn) up; dec = 1 means
// outp > outn at the last decision. So the bit under test is set on trial and
// cleared when the decisions say the output is still positive.
//
// Counted decisions: avg[3:0] is a static strap (tie cells in the stage, never changed while
// the logic runs) that sets N = 2**avg decisions a bit for avg = 0..10; avg = 11..15 act as
// 10 (N = 1024). While a bit is on trial the code holds, the comparator decides once a clock,
// N times, and the flops count the positive decisions (dec = 1). After the N-th the bit under
// test is cleared when MORE than N/2 of them were positive; a tie keeps it, as one decision
// that is not positive does at N = 1. Then the next bit goes on trial. The count is a sign
// test on the comparator's input: with Gaussian noise of sigma there, the input range over
// which a bit's decision is uncertain narrows from about sigma (one decision) to about
// sigma sqrt(pi / (2 N)) for large N; the threshold itself stays the comparator's.
// avg = 0 (N = 1) is the one-decision search of before: same codes, same edges.
// settle[3:0], a static strap too, sets S clocks at the start of each bit whose decisions are
// not counted: the time a band-limited comparator path takes to follow the code change.
// settle = 0 is the search without it.
//
// Timing (clk 25 MHz):
//   - code changes just after a rising edge of clk;
//   - cmp_clk = not clk while the search runs: the StrongARM evaluates in the low half of clk,
//     after the trim DAC and the amplifier have settled for half a period;
//   - its SR latch holds the decision, which is sampled at the next rising edge.
//
// Reset: rst_n is active low and asynchronous; it may be the previous stage's
// done (design review F5). One flop (run) takes the release onto the clock, so
// a release near an edge can never leave the state half reset; the flop has a
// whole period to settle. The search then takes 6 (S + N) edges: done rises at rising edge
//     1 + 6 (S + N)
// after rst_n's release, 40 (1 + 6 (S + N)) ns less up to one period at 25 MHz: S = 0 and
// N = 1, the seventh, 240 to 280 ns (limit 8 clocks); S = 0 and N = 1024, 245.76 to 245.80 us.
//
// Reset state: code = 6'b100000 (mid-scale, bit 5 on trial), done = 0, counts 0. The
// comparator is clocked during reset, so the decision sampled at the first
// search edge is the one made in the low half before it, with code at
// mid-scale.
//
// The clock stops at its pin's first cell (design review F6, R12). clk enters one kit cell
// only, u_clk_gate (sg13g2_and2_1, clk on its B input, the nMOS at the stack's foot):
//     gclk = clk & en,   en = ~stop,   stop <= done at each falling edge of gclk.
// Every flop runs on gclk (stop on its falling edge). Glitch argument: en changes only at a
// falling edge of gclk, one clock-to-output after it, that is after u_clk_gate's own output
// has fallen, so after clk has fallen at its input; it has settled long before the next rising
// edge (half a period, 20 ns). While clk is low the gate's output is low whatever en does, so
// gclk has neither a runt nor a shortened pulse. done rises just after rising edge 1 + 6 (S + N)
// (the last pulse of gclk is the one that set done); at the falling edge that follows, stop
// goes high and en low with clk low, and gclk stays low from then on. Its falling edges stop
// with it, so stop's flop holds too: after done nothing inside the logic toggles but
// u_clk_gate's clk input, the gates of its B transistors (its NAND's output stays high through
// the enable's pMOS; the node between its nMOS is cut from that output by the enable's off
// nMOS). flow/sar_cal.sdc declares the gate's two checks on en (settled before clk's rising
// edge at B, changing after its falling edge), which OpenSTA times at each corner.
//
// The comparator's clock: cmp_clk = nor(gclk, done) (u_cmp_gate, sg13g2_nor2_1), high
// (evaluate) in each low half of gclk until done. done rises one clock-to-output after the
// rising edge of gclk that sets it, when cmp_clk is already low (gclk high): the low half after
// done begins with done high, so it has no evaluation and no runt, and cmp_clk stays parked low
// (precharge) from the rising edge that set done on. The code is then held by unclocked flops.
//
// Re-arm: rst_n low clears stop (en high) and done asynchronously, so the clock runs again and
// the search restarts on release. If rst_n falls while clk is high, gclk rises at once (a
// shortened first pulse) and cmp_clk may give a short pulse while done falls before gclk
// rises: both fall in reset, where every flop is held and no decision is used (the first one
// sampled is made after run has risen).
`timescale 1ns / 10ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [3:0] avg,
    input  logic [3:0] settle,
    output logic [5:0] code,
    output logic       done,
    output logic       cmp_clk
);

  logic       gclk;   // clock of the flops: clk through u_clk_gate, stopped after done
  logic       stop;   // done, taken at the falling edge of gclk
  logic       en;     // u_clk_gate's enable
  logic       run;    // reset release, taken onto the clock
  logic [5:0] trial;  // one-hot: the bit under test
  logic [3:0] n_set;  // settling clocks of the bit under test taken so far, 0 .. settle
  logic [9:0] n_dec;  // decisions of the bit under test taken so far, 0 .. N - 1
  logic [9:0] n_pos;  // of those, the positive ones (dec = 1)
  logic [10:0] n_pos_next;  // with this edge's decision: 0 .. N
  logic [3:0] log2n;  // avg, 11..15 taken as 10
  logic [9:0] last;   // N - 1: n_dec at the bit's last decision
  logic [10:0] half;  // N / 2 (0 at N = 1)
  logic       clear;  // the bit under test is cleared: more than N / 2 positive

  assign log2n = (avg > 4'd10) ? 4'd10 : avg;
  assign last  = 10'((11'd1 << log2n) - 11'd1);
  assign half  = (11'd1 << log2n) >> 1;
  // The comparator's decision enters the count here, and only here.
  assign n_pos_next = {1'b0, n_pos} + {10'd0, dec};
  assign clear = n_pos_next > half;

  // The clock pin's one cell. en may change only while clk is low (header: glitch argument).
  sg13g2_and2_1 u_clk_gate (
      .X(gclk),
      .A(en),
      .B(clk)
  );

  always_ff @(negedge gclk or negedge rst_n) begin
    if (!rst_n) stop <= 1'b0;
    else stop <= done;
  end
  assign en = ~stop;

  // Comparator's clock: evaluates in the low halves of gclk while not done; parked low
  // (precharge) from the rising edge that sets done.
  sg13g2_nor2_1 u_cmp_gate (
      .Y(cmp_clk),
      .A(gclk),
      .B(done)
  );

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) run <= 1'b0;
    else run <= 1'b1;
  end

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'b100000;
      trial <= 6'b100000;
      done  <= 1'b0;
      n_set <= 4'd0;
      n_dec <= 10'd0;
      n_pos <= 10'd0;
    end else if (run && !done) begin
      if (n_set < settle) begin
        // settling after the code change: the decision is not counted
        n_set <= n_set + 4'd1;
      end else if (n_dec >= last) begin
        // The bit's last decision: keep the bit under test unless more than half of its N
        // decisions said the output is still positive, and put the next bit on trial.
        code  <= (clear ? (code & ~trial) : code) | (trial >> 1);
        trial <= trial >> 1;
        done  <= trial[0];
        n_set <= 4'd0;
        n_dec <= 10'd0;
        n_pos <= 10'd0;
      end else begin
        n_dec <= n_dec + 10'd1;
        n_pos <= n_pos_next[9:0];
      end
    end
  end

endmodule
