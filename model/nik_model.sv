// Nikspread real-number model
`timescale 1ns / 1ps

module nik_model #(
    parameter int SLICES = 64
) (
    input  logic                        clk,
    input  logic                        rst_n,
    input  real                         vin,
    input  logic [3:0]                  split,
    output logic [SLICES-1:0]           d,
    output logic                        clkd,
    output logic [$clog2(SLICES+1)-1:0] count
);

  localparam int COUNTERS = SLICES / 64;
  localparam int WIDTH = $clog2(SLICES + 1);

  // slice and reference parameters, in volts
  real    theta [SLICES];
  real    gain  [SLICES];
  integer sign  [SLICES];
  real    delta [16];
  real    slice_noise;
  real    common_noise;
  integer noise_seed;

  // decision and counter-clock delays from the tile and clock benches
  real decision_delay_ns = 1.0;
  real counter_clock_delay_ns = 0.8;

  // group A on slices 0 and 2 of each tile, group B on 1 and 3
  initial begin
    if (SLICES < 64 || SLICES % 64 != 0) $fatal(1, "nik_model: %0d slices is not a multiple of 64", SLICES);
    for (int i = 0; i < SLICES; i++) begin
      sign[i]  = (i % 2 == 0) ? 1 : -1;
      theta[i] = 0.0;
      gain[i]  = 1.0;
    end
    for (int k = 0; k < 16; k++) delta[k] = 0.0;
    slice_noise  = 0.0;
    common_noise = 0.0;
    noise_seed   = 1;
  end

  // decide every slice on the rising clock
  // d[i] = vin - theta_i - s_i g_i delta(k) + n_i + n_c > 0
  // Each noise term is a unit normal draw in millionths. The draws are written in line, not
  // through an automatic task, whose frame Icarus builds at every call (a quarter of a
  // 128-slice tone run's time there); the counts are the same to the bit.
  // The decisions leave as one vector in one delayed assignment. Verilator, which runs the
  // model in the benches, counted 0 or 1 in every cycle of a tone that Icarus counted 7 to 64
  // with a delayed assignment to each d[i] inside the loop; as one vector both give the same
  // counts to the bit.
  real n_c;
  real n_i;
  real margin [SLICES];
  logic [SLICES-1:0] decided;
  always @(posedge clk) begin
    n_c = $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
    n_c = common_noise * n_c;
    for (int i = 0; i < SLICES; i++) begin
      n_i = $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
      n_i = slice_noise * n_i;
      margin[i] = vin - theta[i] - sign[i] * gain[i] * delta[split] + n_i + n_c;
    end
    for (int i = 0; i < SLICES; i++) decided[i] = margin[i] > 0.0;
    d <= #(decision_delay_ns) decided;
  end

  // counter clock, delayed after the falling clock
  always @(clk) clkd <= #(counter_clock_delay_ns) ~clk;

  // count each 64 slices in a counter of their own
  logic [6:0] counts [COUNTERS];
  for (genvar c = 0; c < COUNTERS; c++) begin : counter
    nik_counter strip (
        .clkd  (clkd),
        .rst_n (rst_n),
        .d_high(d[64*c+32 +: 32]),
        .d_low (d[64*c +: 32]),
        .count (counts[c])
    );
  end

  // add the counts
  // The sum is taken without the decimator's register, so the count keeps the latency of the
  // 64-slice macro and the runner reads every version at the same edge.
  always_comb begin
    count = '0;
    for (int c = 0; c < COUNTERS; c++) count = count + WIDTH'(counts[c]);
  end

endmodule
