// ti_correct: two-lane offset and gain correction behind ullage-track's SAR (ullage-track)
//
// The SAR converts lane A (sampled on clkp) and lane B (sampled on clkn); one pair of 10-bit codes
// arrives every cycle of the 250 MHz clock, from the first rising edge after reset on. Each lane is
// corrected by an offset subtraction and a gain scaling in fixed point; the coefficients come from
// the ports (register mode) or from a background estimator (estimator mode). model/correct.py is
// the same arithmetic, bit for bit, in numpy.
//
// ---- Ports
//   clk         250 MHz (4.0 ns), every flop on its rising edge
//   rst_n       active low, ASYNCHRONOUS assert (flops with an asynchronous clear: the kit's
//               sg13g2_dfrbpq); its release must be synchronous to clk (the chip's reset synchroniser)
//   code_a/_b   [9:0]  lane codes, unsigned offset binary 0..1023, mid-scale 512: the SAR's word
//   use_regs    1: coefficients from off_*/gain_*; 0: from the estimator
//   off_a/_b    [13:0] signed, 4 fraction bits (LSB = 1/16 code), -512.0000..+511.9375: the lane's
//               offset from mid-scale. 10 integer bits so that any offset the estimator can find (a
//               mean of 0..1023) can also be written. 4 fraction bits: the two lanes' means are
//               rounded apart, so their difference may be off by 1/16 code, an fs/2 bin of
//               20 log(0.0625 / 456) = -77 dBc under a -1 dBFS tone, below the floor that lane B's
//               rounding back to 10 bits leaves (77-78 dBc). With 2 bits (1/4 code: -65 dBc) the
//               fs/2 bin limited the corrected SFDR to 67.7 dBc (a scratch run of this model: -1 dBFS
//               tone, lane B +3 mV and +2 %, 3000-pair window, N_LOG2 14 and 16, 30 and 100 MHz)
//   gain_a/_b   [14:0] unsigned Q1.14, 0..1.99994: the lane's gain factor (1.0 = 16384). A 2^-14
//               step moves a full-scale code by 0.03 code, well under the output's rounding
//   out_a/_b    [9:0]  corrected codes, 0..1023, saturating (never wrapping)
//   out_valid   high from the first sample's output on
//   est_valid   high once the estimator has committed its first block
//   est_off_a/_b [13:0], est_gain_b [14:0]: the estimator's words, in the formats of off_* and
//               gain_* (read-back: firmware may freeze them into the registers)
//   off_* and est_off_* are two's complement but declared unsigned: the sample path uses only
//   their bits, and a netlist with signed ports trips OpenSTA's Verilog reader
//   Parameter N_LOG2 (6..20): the estimator's block, 2^N_LOG2 samples a lane. At least 6: the
//   serial divider's 38 edges after a block's last sample must end inside the next block; at most
//   20 (4.2 ms at 250 MHz): longer blocks follow nothing faster than drift.
//   Default 16 (262 us a block): a block's mean and magnitude carry the tone's unfinished cycles,
//   worst for a tone that aliases near DC in a lane (near 250 MHz). A scratch run of this model
//   (-1 dBFS tone, lane B +3 mV and +2 %, 3000-pair window) gave a corrected SFDR of 77.3 dBc from
//   30 to 240 MHz at N_LOG2 16, and at 240 MHz 53.5 dBc at 12 and 65.8 dBc at 14; the logic bench's
//   case est_n16_tone_240m gives 77.3 dBc through this RTL.
//
// ---- Arithmetic (per lane L; "cen" is the lane's centre, mid-scale plus offset, in code/16)
//   d   = 16 x - cen                                      15 bits signed, -16383..+16368
//   p   = d g + ref 2^14 + 2^17                           31 bits signed: |d g| < 2^29, ref 2^14 < 2^28
//   y   = clamp(p >>> 18, 0, 1023)                        >>> 18 is floor: with the 2^17, round half up
//   so  y = clamp(floor((x - cen/16) g/2^14 + ref/16 + 1/2), 0, 1023).
//   Register mode:  cen = 8192 + off_L (off's sign bit inverted), g = gain_L, ref = 8192 (512.0).
//   Estimator mode: cen = mean_L, ref = mean_A, g = 1.0 for lane A, g = est_gain_b for lane B.
//   Lane A is the reference for offset and gain: in estimator mode lane B is moved onto lane A,
//   y_B = (x_B - mean_B) ratio + mean_A, and lane A leaves unchanged (y_A = x_A exactly: the +1/2
//   rounds an integer). The pair's own DC (lane A's offset, or a DC input) is kept; only the
//   difference between the lanes, which makes the interleaving spurs, is removed. Lane A's absolute
//   offset and gain are a system calibration: register mode.
//   What each input range gives: y = x' rounded, x' = (x - cen/16) g/2^14 + ref/16, clamped. With
//   g = 1.0 and cen = ref every code passes unchanged. x' < -0.5 gives 0 and x' >= 1023.5 gives 1023
//   (codes 0 and 1023 on a lane whose gain is above 1, or any code past an offset that moves it out
//   of 0..1023); a gain word of 0 gives ref/16 rounded for every code. Over every code and word,
//   d g / 2^18 spans -2047.9..+2045.9 and ref/16 0..1023, so x' lies inside -2048..3069, inside
//   p's 31 bits: the clamp always sees the true value, nothing wraps.
//
// ---- Estimator (background, runs in both modes)
//   Blocks of L = 2^N samples a lane, counted from the first sample after reset. In block b:
//     S_L = sum x                              mean_L = floor((16 S_L + L/2) / L)   code/16, round half up
//     M_L = sum |16 x - mean_L(b-1)|           (about the previous block's mean: the current one is
//                                              not known until the block ends; 8192 before block 0)
//   gain_B = M_A / M_B in Q1.14: a serial restoring divider, one quotient bit in two cycles (the
//   remainder's subtract split in halves; 17 bits: one overflow bit, then 16 bits of Q1.15), rounded
//   half up to Q1.14 ((Q + 1) >> 1), saturated at 1.99994 when M_A >= 2 M_B; held at its previous
//   value when M_A or M_B is 0 (a DC lane: no gain to measure). The words of block b are committed
//   38 edges after its last sample is taken in, and the sample path uses them from sample
//   (b + 1) L + APPLY_DELAY on (APPLY_DELAY = 39): until then, in block 0 and the first 39 samples
//   of block 1, the reset words pass every code unchanged (mean 512.0, gain 1.0).
//
// ---- Timing: a pair on code_a/code_b at rising edge k appears on out_a/out_b after edge k + 5
//   (latency 5 cycles, 20 ns): k input flops; k+1 d = 16 x - cen; k+2 five sums of three shifted
//   rows of d (d g, three gain bits at a time); k+3 two sums of those (with ref and the rounding);
//   k+4 their sum, y; k+5 the clamp. No stage holds more than one 31-bit add, or a 3-operand add
//   of 18-31 bits. Trial runs of ORFS by this block's author (synthesis to the clock tree, CORNERS
//   slow fast, 4.0 ns, 0.8 ns at the ports, 2026-12-20; slacks at the slow corner, 1.08 V 125 C):
//   a 15 x 15 multiply and its add in one stage missed by 2.8 ns with the stock synthesis and by
//   1.0 ns with SWAP_ARITH_OPERATORS = 1 (and OPENROAD_HIERARCHICAL = 1, which it needs); this
//   version's worst slack is +0.30 ns with SWAP_ARITH_OPERATORS, and -0.87 ns with the stock
//   synthesis, on paths whose logic takes under 2 ns but to which the flow's repair had added
//   chains of some 30 buffers. The estimator is split the same way: no add feeds a capture, and
//   the divider subtracts in halves. The coefficients are registered from the mode mux and travel
//   with their sample, so a sample always sees one coherent set. Inputs go straight into flops
//   (code_*) or through a 2:1 mux (use_regs, off_*, gain_*); every output leaves a flop.

module ti_correct #(
    parameter int N_LOG2 = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic        [ 9:0] code_a,
    input  logic        [ 9:0] code_b,
    input  logic               use_regs,
    input  logic        [13:0] off_a,
    input  logic        [13:0] off_b,
    input  logic        [14:0] gain_a,
    input  logic        [14:0] gain_b,
    output logic        [ 9:0] out_a,
    output logic        [ 9:0] out_b,
    output logic               out_valid,
    output logic               est_valid,
    output logic        [13:0] est_off_a,
    output logic        [13:0] est_off_b,
    output logic        [14:0] est_gain_b
);

  if (N_LOG2 < 6 || N_LOG2 > 20) begin : g_bad_n
    $error("ti_correct: N_LOG2 must lie in 6..20");
  end

  localparam int            CW = 14;            // centre, mean, offset: code/16, 0..16383
  localparam logic [CW-1:0] MID = 14'd8192;     // 512.0 in code/16
  localparam logic [14:0]   ONE = 15'd16384;    // 1.0 in Q1.14
  localparam logic [14:0]   GMAX = 15'h7fff;    // 1.99994, the gain's saturation
  localparam int SW = N_LOG2 + 10;              // S: 2^N codes of 10 bits
  localparam int MW = N_LOG2 + 14;              // M: 2^N magnitudes of up to 16383 (14 bits)
  localparam int RW = N_LOG2 + 16;              // divider remainder: < 4 M_B once no overflow
  localparam int LO = RW / 2;                   // the divider's subtract, low half (first cycle)
  localparam logic [SW-1:0] S_HALF = {{(SW-1){1'b0}}, 1'b1} << (N_LOG2 - 5);  // L/2 in 16 S: the mean's rounding

  // ---------------------------------------------------------------- input flops (edge k)
  logic [9:0] xa, xb;
  logic       v0;                               // xa/xb hold a sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      xa <= '0; xb <= '0; v0 <= 1'b0;
    end else begin
      xa <= code_a; xb <= code_b; v0 <= 1'b1;
    end

  // ---------------------------------------------------------------- estimator
  // Sample j: S adds it on edge j+1; x1 holds it after edge j+1; |16 x - mean| is registered on edge
  // j+2 and M adds it on edge j+3. A block's sums are read from their registers on the edge that
  // starts the next block's (S: its mean; M: the divider), so no add feeds a capture. The mean of
  // block b is captured on edge (b+1) L + 1, before the first magnitude of block b+1 needs it.
  logic [N_LOG2-1:0] cnt;                       // samples of the block added into S
  logic              st, st1, st_m;             // S adds a block's first sample; x1 holds it; M adds it
  logic              seen, seen1, seen_m;       // a whole block is behind S (behind M)
  logic [SW-1:0]     sum_a, sum_b;              // S, each block preloaded with L/32 (L/2 in 16 S)
  logic [MW-1:0]     mag_a, mag_b;              // M
  logic [9:0]        x1_a, x1_b;
  logic [CW-1:0]     mean_a, mean_b;            // the last block's means (M's centre in this block)
  logic [CW-1:0]     am_a, am_b;                // |16 x - mean| in ones' complement ...
  logic              as_a, as_b;                // ... and its sign: + sign makes it the magnitude

  logic signed [CW:0] dm_a, dm_b;
  assign dm_a = $signed({1'b0, x1_a, 4'b0000}) - $signed({1'b0, mean_a});
  assign dm_b = $signed({1'b0, x1_b, 4'b0000}) - $signed({1'b0, mean_b});

  // serial divider: one quotient bit in two cycles (the subtract's low half, then its high half)
  logic [RW-1:0]  rem;                          // remainder, M_A at the start
  logic [MW-1:0]  dvs;                          // M_B
  logic [RW-1:0]  twov;                         // 2 M_B
  logic [16:0]    quo;                          // overflow bit, then Q1.15
  logic [4:0]     step;
  logic           phase, busy, zero;
  logic [LO:0]    t_lo_n;                       // borrow, R - 2 M_B low half
  logic [LO-1:0]  t_lo;
  logic           b_lo;
  logic [RW-LO:0] t_hi_n;                       // borrow, high half
  logic [15:0]    g_rnd;                        // (Q + 1) >> 1 = (Q >> 1) + Q[0], up to 32768

  assign twov   = {1'b0, dvs, 1'b0};
  assign t_lo_n = {1'b0, rem[LO-1:0]} - {1'b0, twov[LO-1:0]};
  assign t_hi_n = {1'b0, rem[RW-1:LO]} - {1'b0, twov[RW-1:LO]} - {{(RW-LO){1'b0}}, b_lo};
  assign g_rnd  = {1'b0, quo[15:1]} + {15'd0, quo[0]};

  logic [CW-1:0] est_cen_a, est_cen_b;
  logic [14:0]   est_g_b;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt <= '0; st <= 1'b1; st1 <= 1'b0; st_m <= 1'b0; seen <= 1'b0; seen1 <= 1'b0; seen_m <= 1'b0;
      sum_a <= '0; sum_b <= '0; mag_a <= '0; mag_b <= '0; x1_a <= '0; x1_b <= '0;
      mean_a <= MID; mean_b <= MID;
      am_a <= '0; am_b <= '0; as_a <= 1'b0; as_b <= 1'b0;
      rem <= '0; dvs <= '0; quo <= '0; step <= '0; phase <= 1'b0; busy <= 1'b0; zero <= 1'b0;
      t_lo <= '0; b_lo <= 1'b0;
      est_cen_a <= MID; est_cen_b <= MID; est_g_b <= ONE; est_valid <= 1'b0;
    end else begin
      // S and the means
      if (v0) begin
        cnt   <= cnt + 1'b1;
        st    <= (cnt == {N_LOG2{1'b1}});       // the next sample starts a block
        sum_a <= (st ? S_HALF : sum_a) + {{(SW-10){1'b0}}, xa};
        sum_b <= (st ? S_HALF : sum_b) + {{(SW-10){1'b0}}, xb};
        if (st && seen) begin                   // sum holds the last block's S
          mean_a <= sum_a[SW-1 -: CW];          // floor((16 S + L/2) / L)
          mean_b <= sum_b[SW-1 -: CW];
        end
        if (cnt == {N_LOG2{1'b1}}) seen <= 1'b1;   // block 0's last sample
      end
      // M, two edges behind S
      x1_a   <= xa;
      x1_b   <= xb;
      st1    <= v0 && st;
      seen1  <= seen;
      st_m   <= st1;
      seen_m <= seen1;
      am_a   <= dm_a[CW-1:0] ^ {CW{dm_a[CW]}}; // ~d = -d - 1 when negative
      am_b   <= dm_b[CW-1:0] ^ {CW{dm_b[CW]}};
      as_a   <= dm_a[CW];
      as_b   <= dm_b[CW];
      mag_a  <= (st_m ? '0 : mag_a) + {{(MW-CW){1'b0}}, am_a} + {{(MW-1){1'b0}}, as_a};  // sign as carry-in
      mag_b  <= (st_m ? '0 : mag_b) + {{(MW-CW){1'b0}}, am_b} + {{(MW-1){1'b0}}, as_b};
      // the divider: loaded from M's registers as M starts the next block
      if (st_m && seen_m) begin
        rem   <= {2'b00, mag_a};
        dvs   <= mag_b;
        step  <= '0;
        phase <= 1'b0;
        busy  <= 1'b1;
      end else if (busy) begin
        if (step == 5'd17) begin                // commit the block's words together
          busy      <= 1'b0;
          est_valid <= 1'b1;
          est_cen_a <= mean_a;
          est_cen_b <= mean_b;
          if (!zero) est_g_b <= (quo[16] || g_rnd[15]) ? GMAX : g_rnd[14:0];
        end else if (!phase) begin              // low half of R - 2 M_B
          if (step == 5'd0) zero <= (rem == '0) || (dvs == '0);
          t_lo  <= t_lo_n[LO-1:0];
          b_lo  <= t_lo_n[LO];
          phase <= 1'b1;
        end else begin                          // high half: the quotient bit
          quo   <= {quo[15:0], ~t_hi_n[RW-LO]};
          rem   <= t_hi_n[RW-LO] ? rem << 1 : {t_hi_n[RW-LO-1:0], t_lo} << 1;
          step  <= step + 1'b1;
          phase <= 1'b0;
        end
      end
    end
  assign est_off_a  = {~est_cen_a[CW-1], est_cen_a[CW-2:0]};   // mean - 512.0, two's complement
  assign est_off_b  = {~est_cen_b[CW-1], est_cen_b[CW-2:0]};
  assign est_gain_b = est_g_b;

  // ---------------------------------------------------------------- coefficients (mode mux)
  // the centres are kept negated, so that d's add starts at bit 4 (16 x has four zeros below)
  logic [CW-1:0] cen_a_m, cen_b_m;
  logic [CW:0]   ncen_a, ncen_b;                // -cen, 15 bits signed
  logic [CW-1:0] ref_c;                         // ref + 8: ref 2^14 with the rounding's 2^17 folded in
  logic [14:0]   g_a, g_b;
  assign cen_a_m = use_regs ? {~off_a[CW-1], off_a[CW-2:0]} : est_cen_a;   // 8192 + off, or the mean
  assign cen_b_m = use_regs ? {~off_b[CW-1], off_b[CW-2:0]} : est_cen_b;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ncen_a <= -{1'b0, MID}; ncen_b <= -{1'b0, MID}; ref_c <= MID + 14'd8; g_a <= ONE; g_b <= ONE;
    end else begin
      ncen_a <= -{1'b0, cen_a_m};
      ncen_b <= -{1'b0, cen_b_m};
      ref_c  <= (use_regs ? MID : est_cen_a) + 14'd8;   // lane A is the reference (a mean is <= 16368)
      g_a    <= use_regs ? gain_a : ONE;
      g_b    <= use_regs ? gain_b : est_g_b;
    end

  // ---------------------------------------------------------------- sample path
  // edge k+1: d = 16 x - cen; the gain and ref travel with the sample
  logic signed [CW:0]   d_a, d_b;
  logic        [14:0]   g_a1, g_b1;
  logic        [CW-1:0] ref1, ref2;
  logic                 v1, v2, v3, v4;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d_a <= '0; d_b <= '0; g_a1 <= '0; g_b1 <= '0; ref1 <= '0; v1 <= 1'b0;
    end else begin
      d_a  <= $signed({1'b0, xa, 4'b0000}) + $signed(ncen_a);
      d_b  <= $signed({1'b0, xb, 4'b0000}) + $signed(ncen_b);
      g_a1 <= g_a;
      g_b1 <= g_b;
      ref1 <= ref_c;
      v1   <= v0;
    end

  // edges k+2 and k+3: d g as shift-and-add over the gain's bits, which are quasi-static (no
  // recoding on the sample's path): five sums of three rows each, s_j = sum_i g[3j+i] d 2^i; then two
  // sums, t0 = s0 + s1 2^3 + s2 2^6 (|t0| < 2^23) and t1 = s3 2^9 + s4 2^12 + (ref + 8) 2^14.
  logic signed [17:0] sd_a, sd_b;               // d, sign-extended to a row's width (|d| 7 < 2^17)
  assign sd_a = {{3{d_a[CW]}}, d_a};
  assign sd_b = {{3{d_b[CW]}}, d_b};

  logic [89:0] s_a, s_b;                        // s_j in bits 18j+17..18j
  for (genvar j = 0; j < 5; j++) begin : g_rows
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        s_a[18*j +: 18] <= '0;
        s_b[18*j +: 18] <= '0;
      end else begin
        s_a[18*j +: 18] <= (sd_a & {18{g_a1[3*j]}}) + ((sd_a <<< 1) & {18{g_a1[3*j+1]}}) + ((sd_a <<< 2) & {18{g_a1[3*j+2]}});
        s_b[18*j +: 18] <= (sd_b & {18{g_b1[3*j]}}) + ((sd_b <<< 1) & {18{g_b1[3*j+1]}}) + ((sd_b <<< 2) & {18{g_b1[3*j+2]}});
      end
  end

  // row sum j of s, sign-extended to 31 bits and moved up by 3j
  function automatic logic signed [30:0] up(input logic [89:0] s, input int j);
    up = $signed({{13{s[18*j+17]}}, s[18*j +: 18]}) <<< (3 * j);
  endfunction

  logic signed [23:0] t0_a, t0_b;
  logic signed [30:0] t1_a, t1_b;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      t0_a <= '0; t0_b <= '0; t1_a <= '0; t1_b <= '0; ref2 <= '0; v2 <= 1'b0; v3 <= 1'b0;
    end else begin
      ref2 <= ref1;                             // ref and valid of the sample that s holds
      v2   <= v1;
      t0_a <= 24'(up(s_a, 0) + up(s_a, 1) + up(s_a, 2));
      t0_b <= 24'(up(s_b, 0) + up(s_b, 1) + up(s_b, 2));
      t1_a <= up(s_a, 3) + up(s_a, 4) + $signed({3'b000, ref2, 14'd0});
      t1_b <= up(s_b, 3) + up(s_b, 4) + $signed({3'b000, ref2, 14'd0});
      v3   <= v2;
    end

  // edge k+4: p = t0 + t1 = d g + ref 2^14 + 2^17; its bits 17..0 only carry into y = p >>> 18,
  // which is what is registered
  /* verilator lint_off UNUSEDSIGNAL */
  logic signed [30:0] p_a, p_b;
  /* verilator lint_on UNUSEDSIGNAL */
  assign p_a = $signed({{7{t0_a[23]}}, t0_a}) + t1_a;
  assign p_b = $signed({{7{t0_b[23]}}, t0_b}) + t1_b;

  logic signed [12:0] y_a, y_b;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      y_a <= '0; y_b <= '0; v4 <= 1'b0;
    end else begin
      y_a <= p_a[30:18];
      y_b <= p_b[30:18];
      v4  <= v3;
    end

  // edge k+5: clamp(y, 0, 1023): below 0 (sign) gives 0, 1024 and above (bit 11 or 10) gives 1023
  logic [9:0] c_a, c_b;
  assign c_a = y_a[12] ? 10'd0 : (|y_a[11:10]) ? 10'd1023 : y_a[9:0];
  assign c_b = y_b[12] ? 10'd0 : (|y_b[11:10]) ? 10'd1023 : y_b[9:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_a <= '0; out_b <= '0; out_valid <= 1'b0;
    end else begin
      out_a     <= c_a;
      out_b     <= c_b;
      out_valid <= v4;
    end

endmodule
