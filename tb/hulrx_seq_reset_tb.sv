`timescale 1ns / 1ps

module reset_startup #(
    parameter int Charge = 0,
    parameter int EnMode = 0,
    parameter int GainMode = 0,
    parameter int ClockMode = 0
) (
    output int   unknowns,
    output int   checks,
    output logic done
);

  localparam real HalfPeriod = 15.625;
  localparam real AssertAt = 2.0;
  localparam real ReleaseAt = 300.0;
  localparam real EndAt = 1400.0;
  localparam real SampleStep = 2.5;

  logic       clk;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       en;
  logic       low_gain;
  logic [3:0] charge;
  logic       bias_en;
  logic       fast_charge;
  logic       ready;
  logic       low_gain_en;

  hulrx_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .low_gain(low_gain),
      .charge(charge),
      .bias_en(bias_en),
      .fast_charge(fast_charge),
      .ready(ready),
      .low_gain_en(low_gain_en)
  );

  initial begin
    unknowns = 0;
    checks = 0;
    done = 1'b0;
  end

  // clock modes: running from the reset on, or stopped low or high in reset
  // and started 50 ns after the release
  initial begin
    #AssertAt;
    clk = (ClockMode == 2);
    clock_on = (ClockMode == 0);
    #(ReleaseAt + 50.0 - AssertAt);
    clock_on = 1'b1;
  end

  always #HalfPeriod if (clock_on) clk = ~clk;

  // every input starts unknown, as while the always-on supply ramps. a reset
  // already low at time zero raises no edge on the asynchronous clear in an
  // event simulator, so rst_n is driven from x at 2 ns.
  // en modes: low, high, unknown in reset then low or high, toggling in reset
  initial begin
    #AssertAt;
    rst_n = 1'b0;
    charge = Charge[3:0];
    case (EnMode)
      0: en = 1'b0;
      1, 4: en = 1'b1;
      default: en = 1'bx;
    endcase
    #(100.0 - AssertAt);
    if (EnMode == 2) en = 1'b0;
    if (EnMode == 3) en = 1'b1;
    if (EnMode == 4) begin
      en = 1'b0;
      #70 en = 1'b1;
      #30 en = 1'b0;
      #50 en = 1'b1;
    end
    #(ReleaseAt - $realtime);
    rst_n = 1'b1;
  end

  // low_gain modes: low, high, unknown in reset then high, toggling across
  // the release out of step with the clock
  initial begin
    #AssertAt;
    case (GainMode)
      0: low_gain = 1'b0;
      1: low_gain = 1'b1;
      default: low_gain = 1'bx;
    endcase
    #(100.0 - AssertAt);
    if (GainMode == 2) low_gain = 1'b1;
    if (GainMode == 3) begin
      low_gain = 1'b0;
      #(ReleaseAt - 150.0);
      repeat (12) #23 low_gain = !low_gain;
    end
  end

  task automatic sample;
    checks++;
    if (bias_en === 1'bx || bias_en === 1'bz) unknowns++;
    if (fast_charge === 1'bx || fast_charge === 1'bz) unknowns++;
    if (ready === 1'bx || ready === 1'bz) unknowns++;
    if (low_gain_en === 1'bx || low_gain_en === 1'bz) unknowns++;
  endtask

  // samples on a grid from the reset on, and after every output change
  initial begin
    #(AssertAt + 1.0);
    while ($realtime < EndAt) begin
      sample();
      #SampleStep;
    end
    done = 1'b1;
  end

  always @(bias_en or fast_charge or ready or low_gain_en) begin
    #0.1;
    if ($realtime > AssertAt && !done) sample();
  end

endmodule

module hulrx_seq_reset_tb;

  localparam int Charges = 16;
  localparam int EnModes = 5;
  localparam int GainModes = 4;
  localparam int ClockModes = 3;
  localparam int Startups = Charges * EnModes * GainModes * ClockModes;

  logic [Startups-1:0] done;
  logic [32*Startups-1:0] unknowns;
  logic [32*Startups-1:0] checks;

  for (genvar index = 0; index < Startups; index++) begin : startup
    reset_startup #(
        .Charge(index % Charges),
        .EnMode((index / Charges) % EnModes),
        .GainMode((index / (Charges * EnModes)) % GainModes),
        .ClockMode(index / (Charges * EnModes * GainModes))
    ) power_up (
        .unknowns(unknowns[32*index+:32]),
        .checks(checks[32*index+:32]),
        .done(done[index])
    );
  end

  initial begin
    int total_unknowns;
    longint total_checks;
    wait (&done === 1'b1);
    #1;
    total_unknowns = 0;
    total_checks = 0;
    for (int index = 0; index < Startups; index++) begin
      if (unknowns[32*index+:32] != 0)
        $display("FAIL start-up %0d (charge %0d, modes en %0d gain %0d clock %0d): %0d unknowns",
                 index, index % Charges, (index / Charges) % EnModes,
                 (index / (Charges * EnModes)) % GainModes, index / (Charges * EnModes * GainModes),
                 unknowns[32*index+:32]);
      total_unknowns += unknowns[32*index+:32];
      total_checks += checks[32*index+:32];
    end
    if (total_checks == 0) begin
      $display("FAIL no output was sampled");
      total_unknowns++;
    end
    $display("%0d start-ups, %0d samples of four outputs", Startups, total_checks);
    $display("reset_unknowns = %0d", total_unknowns);
    $finish;
  end

  initial begin
    #1ms;
    $fatal(1, "the reset test did not finish within 1 ms");
  end

endmodule
