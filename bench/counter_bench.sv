// Nikspread counter bench
`timescale 1ns / 1ps

module counter_bench;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  real         vin = 0.0;
  logic [3:0]  split = 4'd0;
  logic [63:0] d;
  logic        clkd;
  logic [6:0]  count;

  nik_model macro (.*);

  // 200 MHz sampling clock
  always #2.5 clk = ~clk;

  integer      seed = 20251;
  logic [63:0] pattern = '0;
  logic [63:0] sampled;
  string       phase = "power-up";
  bit          checking = 1'b0;
  bit          release_pending = 1'b0;
  int          expected [$];
  int          released_edges = 0;
  int          cycle = 0;
  int          failures = 0;
  int          unknown_outputs = 0;
  int          compared = 0;
  int          planned = 0;
  int          releases = 0;
  int          releases_checked = 0;
  int          reported = 0;

  // count and report one failure
  task automatic fail(input string message);
    failures++;
    if (reported < 10) begin
      reported++;
      $display("counter_bench: cycle %0d, %.3f ns, %s: %s", cycle, $realtime, phase, message);
    end
  endtask

  function automatic int unknown_bits(input logic [6:0] value);
    int total = 0;
    for (int i = 0; i < 7; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) total++;
    return total;
  endfunction

  // set the decisions of the next sample through the slice thresholds
  // The margin of a slice is -theta with vin, delta and the noise at zero, so 0.1 V decides exactly.
  task automatic set_pattern(input logic [63:0] value);
    for (int i = 0; i < 64; i++) macro.theta[i] = value[i] ? -0.1 : 0.1;
    pattern = value;
  endtask

  task automatic hold(input logic [63:0] value, input int cycles);
    repeat (cycles) begin
      @(negedge clk);
      set_pattern(value);
      planned++;
    end
  endtask

  function automatic logic [63:0] random_pattern(input int density);
    logic [63:0] value;
    for (int i = 0; i < 64; i++) value[i] = ({$random(seed)} % 64) < density;
    return value;
  endfunction

  // draw a pattern of exactly the given number of ones
  function automatic logic [63:0] weighted_pattern(input int ones);
    logic [63:0] value = '0;
    while ($countones(value) < ones) value[{$random(seed)} % 64] = 1'b1;
    return value;
  endfunction

  // count clkd edges since the release of reset
  always @(posedge clkd or negedge rst_n) begin
    if (!rst_n) released_edges = 0;
    else if (released_edges < 4) released_edges++;
  end

  // compare COUNT with the sum of the sample two edges back
  // The first three counts after a release come from the synchroniser and the empty
  // input register, so they are only checked for unknown bits.
  always @(posedge clk) begin
    cycle++;
    expected.push_back($countones(pattern));
    if (expected.size() > 3) void'(expected.pop_front());
    if (checking) begin
      unknown_outputs += unknown_bits(count);
      if (!rst_n || released_edges == 0) begin
        if (count !== 7'd0) fail($sformatf("COUNT %b while reset is held, expected 0", count));
      end else if (released_edges >= 4) begin
        if (expected.size() < 3) begin
          fail("no sample two edges back to compare with");
        end else begin
          compared++;
          if (release_pending) begin
            release_pending = 1'b0;
            releases_checked++;
          end
          if (count !== expected[0])
            fail($sformatf("COUNT %0d (%b), expected %0d, and the two later samples hold %0d and %0d",
                           count, count, expected[0], expected[1], expected[2]));
        end
      end
    end
  end

  // check the decisions against the pattern they were set from
  always @(posedge clk) begin
    sampled = pattern;
    #1.5;
    if (checking && d !== sampled) fail($sformatf("decisions %h, set to %h", d, sampled));
  end

  // assert reset with traffic running, check that COUNT clears, release in mid-cycle
  task automatic reset_test(input string name, input real delay, input int held_cycles);
    int previous;
    phase = name;
    fork
      repeat (held_cycles + 12) begin
        @(negedge clk);
        set_pattern(weighted_pattern(1 + {$random(seed)} % 64));
      end
      begin
        repeat (4) @(posedge clk);
        #(delay);
        previous = count;
        rst_n = 1'b0;
        #0.02;
        unknown_outputs += unknown_bits(count);
        if (previous == 0) fail("COUNT already 0 before the reset, so its clearing is not seen");
        if (count !== 7'd0) fail($sformatf("COUNT %b 20 ps after the reset, expected 0", count));
        repeat (held_cycles) @(posedge clk);
        #1.2;
        rst_n = 1'b1;
        releases++;
        release_pending = 1'b1;
      end
    join
    $display("counter_bench: reset %.2f ns after a rising clk edge, held %0d cycles, %0d failures so far",
             delay, held_cycles, failures);
  endtask

  int  groups;
  real clkd_edge;

  initial begin

    // zero the model's noise and references after its own initial values
    #0.5;
    macro.slice_noise = 0.0;
    macro.common_noise = 0.0;
    for (int k = 0; k < 16; k++) macro.delta[k] = 0.0;
    set_pattern('0);

    // power-up reset before the first clkd edge
    #0.5;
    rst_n = 1'b0;
    checking = 1'b1;
    #0.02;
    unknown_outputs += unknown_bits(count);
    if (count !== 7'd0) fail($sformatf("COUNT %b 20 ps after the power-up reset, expected 0", count));
    repeat (4) @(posedge clk);
    #1.2;
    rst_n = 1'b1;
    releases++;
    release_pending = 1'b1;
    repeat (4) @(negedge clk);
    $display("counter_bench: power-up reset released, %0d failures so far", failures);

    // fixed patterns
    phase = "all 0";
    hold('0, 4);
    phase = "all 64";
    hold('1, 4);
    phase = "all 0 again";
    hold('0, 4);
    phase = "single slice high";
    for (int i = 0; i < 64; i++) hold(64'd1 << i, 3);
    phase = "single slice low";
    for (int i = 0; i < 64; i++) hold(~(64'd1 << i), 3);
    phase = "alternating 0101";
    hold({32{2'b01}}, 4);
    phase = "alternating 1010";
    hold({32{2'b10}}, 4);
    phase = "d_low ones";
    hold({32'h0, 32'hffff_ffff}, 4);
    phase = "d_high ones";
    hold({32'hffff_ffff, 32'h0}, 4);
    $display("counter_bench: fixed patterns, %0d cycles, %0d failures so far", planned, failures);

    // random patterns at random densities
    // A density holds for 8 cycles and the pattern changes every cycle.
    phase = "random";
    groups = 0;
    repeat (300) begin
      int density;
      density = {$random(seed)} % 65;
      repeat (8) hold(random_pattern(density), 1);
      groups++;
    end
    $display("counter_bench: random patterns, %0d cycles at %0d densities, %0d failures so far", 8 * groups, groups, failures);

    // resets in mid-cycle and 50 ps either side of a clkd edge
    clkd_edge = 2.5 + macro.counter_clock_delay_ns;
    reset_test("reset in mid-cycle", 1.2, 3);
    reset_test("reset before clkd", clkd_edge - 0.05, 2);
    reset_test("reset after clkd", clkd_edge + 0.05, 4);

    // drain the pipeline
    phase = "random after resets";
    repeat (40) hold(random_pattern(32), 1);
    repeat (3) @(posedge clk);
    #0.1;

    if (compared < planned)
      fail($sformatf("only %0d of at least %0d counts were compared", compared, planned));
    if (releases_checked != releases)
      fail($sformatf("a first valid count was checked after %0d of %0d releases", releases_checked, releases));
    $display("counter_bench: %0d cycles, %0d counts compared, %0d releases", cycle, compared, releases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
