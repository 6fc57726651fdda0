// sar_ctrl self-checking testbench

`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real PERIOD = 1000.0;
  localparam real VREF = 0.9;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam logic [9:0] TRACK_WORD = 10'b00000_10000;
  localparam int RELEASE_EDGES = 3;
  localparam int MAX_REPORTS = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sel = 1'b0;
  logic       cmp = 1'b0;
  logic       trk, trk_top, cmp_en, msel, dch, eoc;
  logic [9:0] dp, dn, dout;

  sar_ctrl dut (.*);

  // Differential inputs in volts, sense channel and temperature channel
  real sense_vd = 0.0;
  real temp_vd = 0.0;
  real held_vd = 0.0;

  int failures = 0;
  int conversions = 0;
  int conversions_wanted = 3000;
  int resets = 0;
  int seed = 20251;
  int code_seen [0:1023];

  // Reference state, advanced on every rising edge
  int  ref_cycle;
  int  release_count;
  bit  ref_in_reset;
  bit  ref_channel;
  int  ref_code;
  int  expected_code;
  bit  expected_channel;
  bit  expected_eoc;

  always #(PERIOD / 2.0) clk = ~clk;

  function automatic int ideal_code(real vd);
    real x;
    int code;
    x = vd / LSB;
    if (x >= 511.0) return 1023;
    if (x < -512.0) return 0;
    code = $rtoi($floor(x)) + 512;
    return code;
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($urandom(seed) % 1000003) / 1000003.0;
  endfunction

  // Pick an input, sometimes at or beside the ends of the range
  function automatic real pick_input();
    int kind;
    int target;
    kind = $urandom(seed) % 8;
    case (kind)
      0: target = $urandom(seed) % 3;
      1: target = 1021 + $urandom(seed) % 3;
      2: target = 511 + $urandom(seed) % 2;
      3: return uniform(-1.2, 1.2);
      default: return uniform(-0.9, 0.9);
    endcase
    return (target - 512 + uniform(0.001, 0.999)) * LSB;
  endfunction

  function automatic bit near_edge();
    real phase;
    phase = $realtime - $floor($realtime / PERIOD) * PERIOD;
    return phase < 20.0 || phase > PERIOD - 20.0;
  endfunction

  task automatic fail(string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t ns: %s", $realtime, what);
  endtask

  // Ideal comparator, deciding while the clock is low
  always @(negedge clk) begin
    if (cmp_en === 1'b1) begin
      if (dn !== ~dp)
        fail($sformatf("dn %b is not the complement of dp %b", dn, dp));
      #20 cmp = (int'(dp) - 512) > held_vd / LSB;
    end
  end

  // Sample the selected input when the top plates open
  always @(negedge trk_top)
    held_vd = msel ? temp_vd : sense_vd;

  // Advance the reference on each rising edge
  always @(posedge clk) begin
    expected_eoc = 1'b0;
    if (!rst_n) begin
      ref_in_reset = 1'b1;
      release_count = 0;
    end else if (ref_in_reset) begin
      release_count++;
      if (release_count == RELEASE_EDGES) begin
        ref_in_reset = 1'b0;
        ref_cycle = 0;
        ref_channel = sel;
      end
    end else if (ref_cycle == 0) begin
      ref_code = ideal_code(ref_channel ? temp_vd : sense_vd);
      ref_cycle = 1;
    end else if (ref_cycle < 11) begin
      ref_cycle++;
    end else begin
      expected_code = ref_code;
      expected_channel = ref_channel;
      expected_eoc = 1'b1;
      ref_cycle = 0;
      ref_channel = sel;
    end
  end

  // Check the outputs in the middle of each high phase
  always @(posedge clk) begin
    #(PERIOD / 4.0);
    if (rst_n) check_outputs();
  end

  task automatic check_outputs();
    logic [9:0] trial;
    int bit_index;
    bit tracking;

    tracking = ref_in_reset || ref_cycle <= 1;
    if (trk !== tracking)
      fail($sformatf("trk %b in cycle %0d", trk, ref_cycle));
    if (trk_top !== (ref_in_reset || ref_cycle == 0))
      fail($sformatf("trk_top %b in cycle %0d", trk_top, ref_cycle));
    if (cmp_en !== (!ref_in_reset && ref_cycle >= 2))
      fail($sformatf("cmp_en %b in cycle %0d", cmp_en, ref_cycle));
    if (eoc !== expected_eoc)
      fail($sformatf("eoc %b in cycle %0d", eoc, ref_cycle));
    if (dout !== 10'(expected_code) || dch !== expected_channel)
      fail($sformatf("dout %0d dch %b, expected %0d and %b", dout, dch, expected_code,
                     expected_channel));
    if (!ref_in_reset && msel !== ref_channel)
      fail($sformatf("msel %b, expected %b", msel, ref_channel));

    if (tracking) begin
      if (dp !== TRACK_WORD || dn !== TRACK_WORD)
        fail($sformatf("dp %b dn %b in track", dp, dn));
    end else begin
      bit_index = 11 - ref_cycle;
      trial = 10'(ref_code) & (10'h3ff << (bit_index + 1));
      trial[bit_index] = 1'b1;
      if (dp !== trial || dn !== ~trial)
        fail($sformatf("dp %b dn %b in cycle %0d, expected dp %b", dp, dn, ref_cycle, trial));
    end

    if (eoc === 1'b1 && expected_eoc && !$isunknown(dout)) begin
      conversions++;
      code_seen[dout]++;
    end
  endtask

  // Check the reset values as soon as RST_N falls
  always @(negedge rst_n) begin
    ref_in_reset = 1'b1;
    release_count = 0;
    expected_eoc = 1'b0;
    expected_code = 0;
    expected_channel = 1'b0;
    #1;
    if (trk !== 1'b1 || trk_top !== 1'b1 || cmp_en !== 1'b0 || eoc !== 1'b0 ||
        dout !== 10'd0 || dch !== 1'b0 || msel !== 1'b0 ||
        dp !== TRACK_WORD || dn !== TRACK_WORD)
      fail("outputs not at their reset values while RST_N is low");
  end

  // Change the inputs at random instants away from the rising edge
  initial begin
    forever begin
      #(uniform(30.0, 3000.0));
      while (near_edge()) #7;
      sense_vd = pick_input();
      temp_vd = pick_input();
    end
  end

  initial begin
    forever begin
      #(uniform(100.0, 20000.0));
      while (near_edge()) #7;
      sel = ~sel;
    end
  end

  // Dump the controller for power analysis on request
  initial begin
    string vcd_file;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
    end
  end

  // Run conversions, with resets at random instants
  initial begin
    int pulse;
    int waited;
    int reported;
    void'($value$plusargs("conversions=%d", conversions_wanted));
    ref_in_reset = 1'b1;
    release_count = 0;
    expected_code = 0;
    expected_channel = 1'b0;
    reported = 0;
    for (int i = 0; i < 1024; i++) code_seen[i] = 0;

    #(2.3 * PERIOD) rst_n = 1'b1;
    $display("logic: running %0d conversions", conversions_wanted);

    while (conversions < conversions_wanted && $realtime < 1.0e8) begin
      waited = $urandom(seed) % 200;
      #(waited * 150.0 + 137.0);
      if ($urandom(seed) % 40 == 0) begin
        resets++;
        rst_n = 1'b0;
        pulse = 1 + $urandom(seed) % 2500;
        #(pulse);
        // Release away from the rising edge to keep the reference exact
        while (near_edge()) #7;
        rst_n = 1'b1;
      end
      if (conversions >= reported + 500) begin
        reported = conversions - conversions % 500;
        $display("logic: %0d conversions checked", reported);
      end
    end

    report();
    $finish;
  end

  // Require both ends of the range and their neighbours
  task automatic report();
    int required [0:7] = '{0, 1, 2, 511, 512, 1021, 1022, 1023};
    foreach (required[i])
      if (code_seen[required[i]] == 0)
        fail($sformatf("code %0d never converted", required[i]));
    if (conversions == 0)
      fail("no conversion checked");
    $display("resets = %0d", resets);
    $display("conversions = %0d", conversions);
    $display("failures = %0d", failures);
  endtask

endmodule
