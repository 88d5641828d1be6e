// Nikspread real-number model
`timescale 1ns / 1ps

module nik_model (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    input  logic [3:0]  split,
    output logic [63:0] d,
    output logic        clkd,
    output logic [6:0]  count
);

  // slice and reference parameters, in volts
  real    theta [64];
  real    gain  [64];
  integer sign  [64];
  real    delta [16];
  real    slice_noise;
  real    common_noise;
  integer noise_seed;

  // decision and counter-clock delays from the tile and clock benches
  real decision_delay_ns = 1.0;
  real counter_clock_delay_ns = 0.8;

  // group A on slices 0 and 2 of each tile, group B on 1 and 3
  initial begin
    for (int i = 0; i < 64; i++) begin
      sign[i]  = (i % 2 == 0) ? 1 : -1;
      theta[i] = 0.0;
      gain[i]  = 1.0;
    end
    for (int k = 0; k < 16; k++) delta[k] = 0.0;
    slice_noise  = 0.0;
    common_noise = 0.0;
    noise_seed   = 1;
  end

  task automatic draw_normal(output real value);
    value = $dist_normal(noise_seed, 0, 1_000_000) / 1.0e6;
  endtask

  // decide every slice on the rising clock
  // d[i] = vin - theta_i - s_i g_i delta(k) + n_i + n_c > 0
  real n_c;
  real n_i;
  real margin [64];
  always @(posedge clk) begin
    draw_normal(n_c);
    n_c = common_noise * n_c;
    for (int i = 0; i < 64; i++) begin
      draw_normal(n_i);
      n_i = slice_noise * n_i;
      margin[i] = vin - theta[i] - sign[i] * gain[i] * delta[split] + n_i + n_c;
    end
    for (int i = 0; i < 64; i++) d[i] <= #(decision_delay_ns) (margin[i] > 0.0);
  end

  // counter clock, delayed after the falling clock
  always @(clk) clkd <= #(counter_clock_delay_ns) ~clk;

  nik_counter counter (
      .clkd  (clkd),
      .rst_n (rst_n),
      .d_high(d[63:32]),
      .d_low (d[31:0]),
      .count (count)
  );

endmodule
