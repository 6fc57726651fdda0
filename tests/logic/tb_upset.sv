// sar_ctrl recovery from upset states

`timescale 1ns / 1ps

module tb_upset;

  localparam real PERIOD = 1000.0;
  localparam int LIMIT = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sel = 1'b0;
  logic       cmp = 1'b0;
  logic       trk, trk_top, cmp_en, msel, dch, eoc;
  logic [9:0] dp, dn, dout;

  sar_ctrl dut (.*);

  int seed = 20261223;
  int cases = 0;
  int stuck_states = 0;

  always #(PERIOD / 2.0) clk = ~clk;

  // Drive CMP at random after each rising edge
  always @(posedge clk) #(PERIOD / 4.0) cmp = $urandom(seed) % 2;

  // Count the rising edges until EOC is seen high
  task automatic edges_to_eoc(output int count);
    count = 0;
    while (count < LIMIT) begin
      @(posedge clk);
      #(PERIOD / 4.0);
      count++;
      if (eoc === 1'b1)
        return;
    end
  endtask

  // Upset the state registers in one cycle of a conversion
  task automatic upset(int cycle, logic [2:0] flags, logic [9:0] word);
    int count;
    @(posedge clk);
    while (eoc !== 1'b1) @(posedge clk);
    repeat (cycle) @(posedge clk);
    #(PERIOD / 4.0);
    {dut.idle, dut.trk, dut.trk_top} = flags;
    dut.dp = word;
    cases++;
    edges_to_eoc(count);
    if (count >= LIMIT) begin
      stuck_states++;
      $display("upset: no EOC within %0d edges after cycle %0d, idle trk trk_top %b, dp %b",
               LIMIT, cycle, flags, word);

      // Reset a stuck controller before the next case
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      #(PERIOD / 4.0) rst_n = 1'b1;
    end
  endtask

  initial begin
    // Release reset
    repeat (2) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;

    // Upset every control state with an empty and a random DP in every cycle
    for (int cycle = 0; cycle < 12; cycle++)
      for (int flags = 0; flags < 8; flags++) begin
        upset(cycle, flags[2:0], '0);
        upset(cycle, flags[2:0], 10'($urandom(seed)));
      end

    $display("upset: %0d cases", cases);
    $display("stuck_states = %0d", stuck_states);
    $finish;
  end

endmodule
