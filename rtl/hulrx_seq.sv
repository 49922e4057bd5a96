// ngspice's ivlng shim advances vvp in whole steps of the time precision, and
// without a timescale that step is 1 s and the flops never see a clock edge.
`timescale 1ns / 1ps

module hulrx_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [3:0] charge,
    output logic       bias_en,
    output logic       fast_charge,
    output logic       ready
);

  localparam logic [3:0] LeastCharge = 4'd4;

  logic       clear_n;
  logic       en_meta;
  logic       en_sync;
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
    end else begin
      ready <= 1'b1;
    end
  end

endmodule
