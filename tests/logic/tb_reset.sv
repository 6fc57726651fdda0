// sar_ctrl reset test

`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 1000.0;
  localparam int WIDTH = 36;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       sel = 1'bx;
  logic       cmp = 1'bx;
  logic       trk, trk_top, cmp_en, msel, dch, eoc;
  logic [9:0] dp, dn, dout;

  sar_ctrl dut (.*);

  logic [WIDTH-1:0] outputs;
  logic [WIDTH-1:0] unknown = '0;
  int checks = 0;
  bit clock_on = 1'b0;

  assign outputs = {trk, trk_top, cmp_en, msel, dp, dn, dout, dch, eoc};

  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

  // Record every output bit that is x or z
  task automatic check(string where);
    logic [WIDTH-1:0] now;
    checks++;
    for (int i = 0; i < WIDTH; i++)
      now[i] = (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
    if (now != '0)
      $display("reset: unknown outputs %b %s", now, where);
    unknown |= now;
  endtask

  task automatic run_cycles(int count, string where);
    repeat (count) begin
      @(negedge clk);
      check(where);
    end
  endtask

  initial begin
    $display("reset: power-up with unknown inputs and registers");

    // Assert reset with the clock stopped
    #100 rst_n = 1'b0;
    #10 check("after RST_N falls, clock stopped");

    // Clock the controller in reset with unknown inputs
    clock_on = 1'b1;
    run_cycles(4, "in reset, clock running");

    // Release reset and convert with known inputs
    @(negedge clk);
    sel = 1'b0;
    cmp = 1'b0;
    #200 rst_n = 1'b1;
    fork
      repeat (30) begin
        @(negedge clk);
        #20 cmp = $urandom % 2;
        sel = $urandom % 2;
      end
      run_cycles(30, "converting after release");
    join

    // Reset in the middle of a conversion with the comparator unknown
    #300 rst_n = 1'b0;
    cmp = 1'bx;
    sel = 1'bx;
    #10 check("after RST_N falls in a conversion");
    run_cycles(3, "in reset again");

    // Release again and check a whole conversion
    sel = 1'b1;
    cmp = 1'b1;
    #300 rst_n = 1'b1;
    run_cycles(16, "converting after the second release");

    $display("checks = %0d", checks);
    if (checks == 0) unknown = '1;
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
