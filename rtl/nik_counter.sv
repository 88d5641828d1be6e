// Nikspread ones counter
`timescale 1ns / 1ps

module nik_counter (
    input  logic        clkd,
    input  logic        rst_n,
    input  logic [31:0] d_high,
    input  logic [31:0] d_low,
    output logic [6:0]  count
);

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [63:0] decisions;
  logic [63:0] d;

  // join the decision halves
  // The ngspice Icarus shim passes at most 32 bits a port, so the 64 lines arrive as two words.
  assign d = {d_high, d_low};

  // release reset through two flops on clkd
  always_ff @(posedge clkd or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  function automatic logic [6:0] ones(input logic [63:0] bits);
    logic [6:0] sum;
    sum = '0;
    for (int i = 0; i < 64; i++) sum = sum + 7'(bits[i]);
    return sum;
  endfunction

  // input register, then count into the output register
  always_ff @(posedge clkd or negedge reset_n) begin
    if (!reset_n) begin
      decisions <= '0;
      count     <= '0;
    end else begin
      decisions <= d;
      count     <= ones(decisions);
    end
  end

endmodule
