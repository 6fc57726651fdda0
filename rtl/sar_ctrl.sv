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
  localparam logic [3:0] LAST_CYCLE = 4'd11;
  localparam logic [3:0] IDLE = 4'd15;

  logic [1:0] release_sync;
  logic       reset_n;
  logic [3:0] cycle;
  logic [9:0] trial_bit;
  logic [9:0] decided;

  // Release reset on the clock
  // RST_N asserts asynchronously but is let go through two flip-flops, so no
  // register leaves reset close to a rising edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // Decode the bit under trial
  always_comb begin
    trial_bit = '0;
    for (int i = 0; i < 10; i++)
      if (int'(cycle) == 11 - i)
        trial_bit[i] = 1'b1;
  end

  // Keep the trial bit unless the trial was above the input
  assign decided = cmp ? (dp & ~trial_bit) : dp;

  // Step through the conversion
  // Reset parks the counter in IDLE, a track state whose next edge starts
  // cycle 0, so that SEL is always taken on a rising edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle   <= IDLE;
      trk_top <= 1'b1;
      trk     <= 1'b1;
      cmp_en  <= 1'b0;
      msel    <= 1'b0;
      dp      <= TRACK_WORD;
      dout    <= '0;
      dch     <= 1'b0;
      eoc     <= 1'b0;
    end else begin
      eoc <= 1'b0;

      if (cycle == 4'd0) begin
        cycle   <= 4'd1;
        trk_top <= 1'b0;
      end else if (cycle == 4'd1) begin
        cycle  <= 4'd2;
        trk    <= 1'b0;
        cmp_en <= 1'b1;
        dp     <= FIRST_TRIAL;
      end else if (cycle < LAST_CYCLE) begin
        cycle <= cycle + 4'd1;
        dp    <= decided | (trial_bit >> 1);
      end else begin
        if (cycle == LAST_CYCLE) begin
          dout <= decided;
          dch  <= msel;
          eoc  <= 1'b1;
        end
        cycle   <= 4'd0;
        trk_top <= 1'b1;
        trk     <= 1'b1;
        cmp_en  <= 1'b0;
        msel    <= sel;
        dp      <= TRACK_WORD;
      end
    end

  // Hold both LSB words at code 16 in track
  assign dn = trk ? TRACK_WORD : ~dp;

endmodule
