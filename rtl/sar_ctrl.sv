// sar10 controller

`timescale 1ns / 1ps

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sel,
  input  logic       cmp,
  output logic       trk,
  output logic       trk_top,
  output logic       cmp_en,
  output logic       msel,
  output logic [9:0] dp,
  output logic [9:0] dn,
  output logic [9:0] dout,
  output logic       dch,
  output logic       eoc
);

  localparam logic [9:0] TRACK_WORD = 10'b00000_10000;
  localparam logic [9:0] FIRST_TRIAL = 10'b10000_00000;

  logic [1:0] release_sync;
  logic       reset_n;
  logic       idle;
  logic       open_cycle;
  logic       first_trial;
  logic       last_trial;
  logic       ending;
  logic       below_clear;
  logic [9:0] trial_bit;
  logic [9:0] decided;
  logic [9:0] dp_next;
  logic [9:0] set_bit;
  logic [9:0] dp_load;
  logic [4:0] pair_load;
  logic [4:0] pair_clock;
  logic       control_load;
  logic       control_clock;
  logic       result_load;
  logic       result_clock;

  // Read the cycle from the registers
  // There is no cycle counter. TRK_TOP, TRK and IDLE tell the two track
  // cycles apart, and in a trial cycle the bit under trial is the lowest set
  // bit of DP. Reset sets IDLE, which ends like the last trial, so the first
  // edge after reset starts a track cycle and SEL is always taken on a rising
  // edge.
  assign open_cycle = trk_top && !idle;
  assign first_trial = trk && !trk_top;

  always_comb begin
    below_clear = 1'b1;
    for (int i = 0; i < 10; i++) begin
      trial_bit[i] = !trk && dp[i] && below_clear;
      below_clear = below_clear && !dp[i];
    end
  end

  assign last_trial = trial_bit[0];

  // End the conversion also from a trial cycle with no bit left in DP
  // Such a state is unreachable from reset, but an upset of DP or IDLE could
  // otherwise stop every gated clock until RST_N.
  assign ending = last_trial || idle || (!trk && dp == '0);

  // Keep the trial bit unless the trial was above the input
  assign decided = cmp ? (dp & ~trial_bit) : dp;

  // Gate each register group to the edges that change it
  // Every enable is decoded from flip-flops alone, never from CMP or SEL, and
  // the kit's clock gate latches it while the clock is low, so no gated clock
  // can glitch. A group that is not clocked would have loaded its own value.
  // An enable moves between edges only when reset asserts, and then every
  // register it gates is already held in reset.
  assign control_load = trk || ending;
  assign result_load = last_trial;

  // Load each SAR bit when it is set, decided and cleared
  // Bit 9 is set by the first trial, which also clears bit 4 of the track word.
  assign set_bit = {first_trial, trial_bit[9:1]};
  assign dp_load = trial_bit | set_bit | (TRACK_WORD & {10{first_trial}}) | {10{ending}};

  always_comb
    for (int pair = 0; pair < 5; pair++)
      pair_load[pair] = dp_load[2 * pair] || dp_load[2 * pair + 1];

  sg13g2_lgcp_1 control_gate (.CLK(clk), .GATE(control_load), .GCLK(control_clock));
  sg13g2_lgcp_1 result_gate (.CLK(clk), .GATE(result_load), .GCLK(result_clock));

  for (genvar pair = 0; pair < 5; pair++) begin : dp_pair
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(pair_load[pair]), .GCLK(pair_clock[pair]));
  end

  // Release reset on the clock
  // RST_N asserts asynchronously but is let go through two flip-flops, so no
  // register leaves reset close to a rising edge. The control clock runs
  // throughout reset, because reset sets TRK.
  always_ff @(posedge control_clock or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // Switch between track and conversion
  always_ff @(posedge control_clock or negedge reset_n)
    if (!reset_n) begin
      idle    <= 1'b1;
      trk_top <= 1'b1;
      trk     <= 1'b1;
      cmp_en  <= 1'b0;
      msel    <= 1'b0;
      eoc     <= 1'b0;
    end else begin
      eoc <= 1'b0;

      if (open_cycle) begin
        trk_top <= 1'b0;
      end else if (first_trial) begin
        trk    <= 1'b0;
        cmp_en <= 1'b1;
      end else if (ending) begin
        idle    <= 1'b0;
        eoc     <= last_trial;
        trk_top <= 1'b1;
        trk     <= 1'b1;
        cmp_en  <= 1'b0;
        msel    <= sel;
      end
    end

  // Choose the next SAR word
  always_comb
    if (first_trial)
      dp_next = FIRST_TRIAL;
    else if (ending)
      dp_next = TRACK_WORD;
    else
      dp_next = decided | (trial_bit >> 1);

  for (genvar pair = 0; pair < 5; pair++) begin : dp_bits
    always_ff @(posedge pair_clock[pair] or negedge reset_n)
      if (!reset_n)
        dp[2 * pair +: 2] <= TRACK_WORD[2 * pair +: 2];
      else
        dp[2 * pair +: 2] <= dp_next[2 * pair +: 2];
  end

  // Store the result
  always_ff @(posedge result_clock or negedge reset_n)
    if (!reset_n) begin
      dout <= '0;
      dch  <= 1'b0;
    end else begin
      dout <= decided;
      dch  <= msel;
    end

  // Hold both LSB words at code 16 in track
  assign dn = trk ? TRACK_WORD : ~dp;

endmodule
