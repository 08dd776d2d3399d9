// ti_correct_tb: plays one case's input file into ti_correct and writes what comes out (ullage-track)
//
// benches/ti_correct.py writes the input file from the model and compares the output file with the
// model's; this bench only plays and records. Run: +in=CASE.in +out=CASE.out, N_LOG2 as a parameter.
//   input:  "use_regs off_a off_b gain_a gain_b n" (decimal; offsets signed, code/16; gains Q1.14),
//           then n lines "code_a code_b"
//   output: one line "out_a out_b" for each pair whose out_valid was seen (n of them),
//           "latency K" (K: the edge after which out_valid was first seen, counting the first edge
//           after reset as 0; the model's LATENCY), and
//           "est V OFF_A OFF_B GAIN_B" (the read-back words, FLUSH cycles after the last pair)
// Inputs change and outputs are read at the falling edge; the clock is 250 MHz (4 ns).

`timescale 1ns / 1ps

module ti_correct_tb;
  parameter int N_LOG2 = 10;
  // cycles after the last pair: its output (5 edges) and the last block's commit (38 edges after its
  // last sample) are in, and fewer than a block (64 at N_LOG2 = 6) have been taken in since, so no
  // other block ends
  localparam int FLUSH = 48;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic        [ 9:0] code_a = '0, code_b = '0;
  logic               use_regs = 1'b0;
  logic signed [13:0] off_a = '0, off_b = '0;
  logic        [14:0] gain_a = '0, gain_b = '0;
  logic        [ 9:0] out_a, out_b;
  logic               out_valid, est_valid;
  logic signed [13:0] est_off_a, est_off_b;
  logic        [14:0] est_gain_b;

  ti_correct #(.N_LOG2(N_LOG2)) dut (.*);

  always #2 clk = ~clk;

  initial begin : play
    string in_name, out_name;
    int fin, fout, got, n, ua, ob, ga, gb, oa, a, b, j, seen, first;
    if (!$value$plusargs("in=%s", in_name) || !$value$plusargs("out=%s", out_name))
      $fatal(1, "ti_correct_tb: give +in=FILE and +out=FILE");
    fin = $fopen(in_name, "r");
    if (fin == 0) $fatal(1, "ti_correct_tb: can't open %s", in_name);
    got = $fscanf(fin, "%d %d %d %d %d %d", ua, oa, ob, ga, gb, n);
    if (got != 6) $fatal(1, "ti_correct_tb: %s: no header line", in_name);
    fout = $fopen(out_name, "w");
    if (fout == 0) $fatal(1, "ti_correct_tb: can't write %s", out_name);
    use_regs = ua[0];
    off_a = 14'(oa);
    off_b = 14'(ob);
    gain_a = 15'(ga);
    gain_b = 15'(gb);
    seen = 0;
    first = -1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;                                // released at a falling edge: the next rising one is edge 0
    for (j = 0; j < n + FLUSH; j++) begin
      if (j < n) begin
        got = $fscanf(fin, "%d %d", a, b);
        if (got != 2) $fatal(1, "ti_correct_tb: %s: pair %0d missing", in_name, j);
        code_a = 10'(a);
        code_b = 10'(b);
      end else begin
        code_a = '0;
        code_b = '0;
      end
      @(posedge clk);                            // edge j
      @(negedge clk);
      if (out_valid) begin
        if (first < 0) first = j;
        if (seen < n) $fdisplay(fout, "%0d %0d", out_a, out_b);
        seen++;
      end else if (first >= 0) begin
        $fatal(1, "ti_correct_tb: out_valid fell after edge %0d", j);
      end
    end
    $fdisplay(fout, "latency %0d", first);
    $fdisplay(fout, "est %0d %0d %0d %0d", est_valid, est_off_a, est_off_b, est_gain_b);
    $fclose(fout);
    $fclose(fin);
    $finish;
  end
endmodule
