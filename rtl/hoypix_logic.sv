// window and gating logic

module hoypix_logic (
    input  logic [5:0]  in_bits,
    output logic [23:0] out_bits
);

  logic       comp_lo;
  logic       comp_hi;
  // clk is kept as a port for the periphery, but no flop uses it
  /* verilator lint_off UNUSEDSIGNAL */
  logic       clk;
  /* verilator lint_on UNUSEDSIGNAL */
  logic       rst_n;
  logic [1:0] gate;

  // Unpack the inputs
  assign comp_lo = in_bits[0];
  assign comp_hi = in_bits[1];
  assign clk     = in_bits[2];
  assign rst_n   = in_bits[3];
  assign gate    = in_bits[5:4];

  logic       veto_clear;
  logic       no_veto;
  logic [1:0] gate_held;

  // Hold the veto as its complement so that reset and comp_hi share one
  // asynchronous clear. A flop with both set and reset would need two
  // asynchronous loads, which read_slang does not accept. After reset the
  // veto stands until the next rising edge of comp_lo.
  assign veto_clear = comp_hi | ~rst_n;

  always_ff @(posedge comp_lo or posedge veto_clear) begin
    if (veto_clear) begin
      no_veto <= 1'b0;
    end else begin
      no_veto <= 1'b1;
    end
  end

  // Capture the gates at the start of the window
  always_ff @(posedge comp_lo or negedge rst_n) begin
    if (!rst_n) begin
      gate_held <= '0;
    end else begin
      gate_held <= gate;
    end
  end

  // Count at the end of the window, each counter clocked through its own gate
  // by the falling edge of comp_lo. No free-running clock reaches the logic.
  for (genvar k = 0; k < 2; k++) begin : counter
    logic        due;
    logic        enable;
    logic        count_clk;
    logic [11:0] value;

    assign due = gate_held[k] && no_veto && (value != 12'hfff);

    // Latch the decision while comp_lo is high, so that it stays steady while
    // comp_lo is low and the counter's clock cannot glitch.
    always_latch begin
      if (comp_lo) begin
        enable = due;
      end
    end

    assign count_clk = ~comp_lo & enable;

    always_ff @(posedge count_clk or negedge rst_n) begin
      if (!rst_n) begin
        value <= '0;
      end else begin
        value <= value + 12'd1;
      end
    end
  end

  // Pack the counts
  assign out_bits = {counter[1].value, counter[0].value};

endmodule
