// logic reset test

`timescale 1ns / 1ps

module logic_reset;

  logic        comp_lo;
  logic        comp_hi;
  logic        clk;
  logic        rst_n;
  logic [1:0]  gate;
  logic [23:0] out_bits;

  hoypix_logic dut (
      .in_bits ({gate, rst_n, clk, comp_hi, comp_lo}),
      .out_bits(out_bits)
  );

  function automatic int unknown_bits(input logic [23:0] bits);
    int total = 0;
    for (int k = 0; k < 24; k++) begin
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) begin
        total++;
      end
    end
    return total;
  endfunction

  // Run the periphery's clock at 12.5 MHz, which the logic must ignore
  initial begin
    clk = 1'b0;
    forever #40 clk = ~clk;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Hold the comparators idle with reset released, so every flop keeps its unknown power-up state
    comp_lo = 1'b0;
    comp_hi = 1'b0;
    gate    = 2'b11;
    rst_n   = 1'b1;
    #400;
    $display("unknown outputs before reset: %0d", unknown_bits(out_bits));

    // Apply reset for 240 ns
    $display("reset asserted at %0t", $time);
    rst_n = 1'b0;
    #240;
    $display("unknown outputs in reset: %0d", unknown_bits(out_bits));
    rst_n = 1'b1;
    $display("reset released at %0t", $time);

    // Wait with the comparators idle
    #800;
    $display("counts after reset: %h %h", out_bits[23:12], out_bits[11:0]);
    $display("unknown_outputs = %0d", unknown_bits(out_bits));
    $finish;
  end

endmodule
