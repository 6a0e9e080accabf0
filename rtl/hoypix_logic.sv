// window and gating logic

module hoypix_logic (
    input  logic [5:0]  in_bits,
    output logic [23:0] out_bits
);

  logic       comp_lo;
  logic       comp_hi;
  logic       clk;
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
  logic [1:0] toggle;
  logic [1:0] sync_first;
  logic [1:0] sync_second;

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

  // Decide at the end of the window
  always_ff @(negedge comp_lo or negedge rst_n) begin
    if (!rst_n) begin
      toggle <= '0;
    end else begin
      toggle <= toggle ^ (gate_held & {2{no_veto}});
    end
  end

  // Synchronize the toggles into the clock domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= toggle;
      sync_second <= sync_first;
    end
  end

  // Clock each counter through its own gate
  for (genvar k = 0; k < 2; k++) begin : counter
    logic        due;
    logic        enable;
    logic        gated_clk;
    logic [11:0] value;

    // Count while the toggle differs from the count's lowest bit, which flips with
    // every count. This spares a third flop on the free-running clock. At full
    // scale the two part until the next reset, which clears both.
    assign due = (sync_second[k] ^ value[0]) && (value != 12'hfff);

    // Latch the request while clk is low, so that it stays steady while clk is
    // high and the gated clock cannot glitch.
    always_latch begin
      if (!clk) begin
        enable = due;
      end
    end

    assign gated_clk = clk & enable;

    always_ff @(posedge gated_clk or negedge rst_n) begin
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
