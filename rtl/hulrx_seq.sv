// ngspice's ivlng shim advances vvp in whole steps of the time precision, and
// without a timescale that step is 1 s and the flops never see a clock edge.
`timescale 1ns / 1ps

module hulrx_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       low_gain,
    input  logic [3:0] charge,
    output logic       bias_en,
    output logic       fast_charge,
    output logic       ready,
    output logic       low_gain_en
);

  localparam logic [3:0] LeastCharge = 4'd4;
  localparam int ModeSettle = 2;
  localparam int SettleBits = $clog2(ModeSettle);

  logic       clear_n;
  logic       en_meta;
  logic       en_sync;
  logic       low_gain_meta;
  logic       low_gain_sync;
  logic       mode_change;
  logic [SettleBits-1:0] settling;
  logic [3:0] remaining;

  // en low clears every flop at once, so power-down needs no clock
  assign clear_n = rst_n & en;

  // en synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // low_gain synchroniser, on the same clear as en's so that both sample
  // their pins on the same edges
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      low_gain_meta <= 1'b0;
      low_gain_sync <= 1'b0;
    end else begin
      low_gain_meta <= low_gain;
      low_gain_sync <= low_gain_meta;
    end
  end

  // mode switches. A change of low_gain_en before ready holds ready low for
  // ModeSettle edges, so that the radio never sees ready while the gain settles.
  assign mode_change = en_sync & (low_gain_sync ^ low_gain_en);

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      low_gain_en <= 1'b0;
      settling    <= '0;
    end else if (en_sync) begin
      low_gain_en <= low_gain_sync;
      if (mode_change) begin
        settling <= SettleBits'(ModeSettle - 1);
      end else if (settling != '0) begin
        settling <= settling - 1'b1;
      end
    end
  end

  // wake, charge, release, ready
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      bias_en     <= 1'b0;
      fast_charge <= 1'b0;
      ready       <= 1'b0;
      remaining   <= 4'd0;
    end else if (!bias_en) begin
      if (en_sync) begin
        bias_en     <= 1'b1;
        fast_charge <= 1'b1;
        remaining   <= (charge < LeastCharge) ? LeastCharge - 4'd1 : charge - 4'd1;
      end
    end else if (fast_charge) begin
      if (remaining == 4'd0) begin
        fast_charge <= 1'b0;
      end else begin
        remaining <= remaining - 4'd1;
      end
    end else if (!mode_change && settling == '0) begin
      ready <= 1'b1;
    end
  end

endmodule
