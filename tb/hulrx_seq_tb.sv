`timescale 1ns / 1ps

module hulrx_seq_tb;

  localparam real HalfPeriod = 15.625;
  localparam int WakeEdge = 3;
  localparam int LeastLength = 4;
  localparam int WaitLimit = 40;
  localparam int ModeSettle = 2;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       low_gain = 1'b0;
  logic [3:0] charge = 4'd8;
  logic       bias_en;
  logic       fast_charge;
  logic       ready;
  logic       low_gain_en;

  int    cases = 0;
  int    checks = 0;
  int    failures = 0;
  string case_name = "start";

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

  // 32 MHz clock, which always stops low
  always #HalfPeriod if (clock_on || clk) clk = ~clk;

  // reference model
  // it counts rising edges since the clear was lifted. bias_en and fast_charge
  // rise on the third, and ready one edge after fast_charge ends. From the
  // third edge on, low_gain_en takes the pin as sampled two edges earlier, and
  // ready waits ModeSettle edges after the last change of low_gain_en.
  logic       model_clear;
  int         model_edges = 0;
  int         model_length = LeastLength;
  logic [1:0] model_samples = 2'b00;
  logic       model_mode = 1'b0;
  int         model_mode_edge = 0;
  logic       model_ready_held = 1'b0;
  logic       model_bias_en;
  logic       model_fast_charge;
  logic       model_ready;
  logic       model_low_gain_en;

  assign model_clear = !(rst_n && en);

  always @(posedge clk or posedge model_clear) begin
    if (model_clear) begin
      model_edges = 0;
      model_samples = 2'b00;
      model_mode = 1'b0;
      model_mode_edge = 0;
      model_ready_held = 1'b0;
    end else begin
      model_edges++;
      if (model_edges == WakeEdge) model_length = (charge < LeastLength) ? LeastLength : charge;

      if (model_edges >= WakeEdge && model_mode !== model_samples[1]) begin
        model_mode = model_samples[1];
        model_mode_edge = model_edges;
      end
      model_samples = {model_samples[0], low_gain};

      if (model_edges >= WakeEdge + model_length + 1 && model_edges >= model_mode_edge + ModeSettle)
        model_ready_held = 1'b1;
    end
  end

  assign model_bias_en = !model_clear && model_edges >= WakeEdge;
  assign model_fast_charge = model_bias_en && model_edges < WakeEdge + model_length;
  assign model_ready = !model_clear && model_ready_held;
  assign model_low_gain_en = !model_clear && model_mode;

  // comparison
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
  endtask

  task automatic compare(input string at);
    checks++;
    if (bias_en !== model_bias_en || fast_charge !== model_fast_charge || ready !== model_ready ||
        low_gain_en !== model_low_gain_en)
      fail($sformatf("%s, bias_en %b fast_charge %b ready %b low_gain_en %b, model %b %b %b %b", at,
                     bias_en, fast_charge, ready, low_gain_en, model_bias_en, model_fast_charge,
                     model_ready, model_low_gain_en));
  endtask

  task automatic expect_level(input string what, input logic actual, input logic wanted);
    checks++;
    if (actual !== wanted) fail($sformatf("%s is %b, expected %b", what, actual, wanted));
  endtask

  always @(negedge clk) compare("mid-cycle");

  always @(en or rst_n or low_gain) begin
    #1;
    compare("1 ns after an input");
  end

  always @(bias_en or fast_charge or ready or low_gain_en) begin
    #0.1;
    compare("after an output change");
  end

  // stimulus helpers, inputs always move away from the rising edge
  task automatic start_case(input string name);
    cases++;
    case_name = name;
    clock_on = 1'b1;
    en = 1'b0;
    low_gain = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // waits for the negedge after the given rising edge since the clear lifted
  task automatic to_edge(input int edge_index);
    for (int cycle = 0; cycle < WaitLimit && model_edges < edge_index; cycle++) @(negedge clk);
    checks++;
    if (model_edges != edge_index)
      fail($sformatf("waiting for edge %0d, the count is at %0d", edge_index, model_edges));
  endtask

  // sets the pin three edges ahead, because it passes the two synchroniser
  // flops before low_gain_en takes it
  task automatic mode_for_edge(input int edge_index, input logic value);
    to_edge(edge_index - 3);
    low_gain = value;
  endtask

  task automatic stop_clock;
    clock_on = 1'b0;
    wait (!clk);
    #(4 * HalfPeriod);
  endtask

  task automatic wait_for_fast_charge;
    for (int cycle = 0; cycle < WaitLimit; cycle++) begin
      @(negedge clk);
      if (fast_charge === 1'b1) return;
    end
    fail("fast_charge never rose");
  endtask

  // charge length and ready, from mid-cycle samples
  task automatic check_wake(input int length);
    int high_cycles;
    wait_for_fast_charge();
    high_cycles = 0;
    while (fast_charge === 1'b1 && high_cycles <= WaitLimit) begin
      expect_level("bias_en during the charge", bias_en, 1'b1);
      expect_level("ready during the charge", ready, 1'b0);
      high_cycles++;
      @(negedge clk);
    end
    checks++;
    if (high_cycles != length)
      fail($sformatf("fast_charge lasted %0d cycles, expected %0d", high_cycles, length));
    expect_level("ready in the cycle of the release", ready, 1'b0);
    @(negedge clk);
    expect_level("ready one cycle after the release", ready, 1'b1);
    expect_level("fast_charge after the release", fast_charge, 1'b0);
    expect_level("bias_en with ready", bias_en, 1'b1);
  endtask

  task automatic expect_off(input string what);
    expect_level({"bias_en ", what}, bias_en, 1'b0);
    expect_level({"fast_charge ", what}, fast_charge, 1'b0);
    expect_level({"ready ", what}, ready, 1'b0);
    expect_level({"low_gain_en ", what}, low_gain_en, 1'b0);
  endtask

  // ready low on the edge before the given one and high from it on
  task automatic expect_ready_on(input int edge_index);
    to_edge(edge_index - 1);
    expect_level($sformatf("ready after edge %0d", edge_index - 1), ready, 1'b0);
    to_edge(edge_index);
    expect_level($sformatf("ready after edge %0d", edge_index), ready, 1'b1);
  endtask

  task automatic expect_mode_on(input int edge_index, input logic value);
    to_edge(edge_index - 1);
    expect_level($sformatf("low_gain_en after edge %0d", edge_index - 1), low_gain_en, !value);
    to_edge(edge_index);
    expect_level($sformatf("low_gain_en after edge %0d", edge_index), low_gain_en, value);
  endtask

  function automatic int length_of(input int count);
    return (count < LeastLength) ? LeastLength : count;
  endfunction

  // cases
  initial begin
    // every charge count
    for (int count = 0; count < 16; count++) begin
      start_case($sformatf("charge %0d", count));
      charge = count[3:0];
      en = 1'b1;
      check_wake(length_of(count));
      cycles(4);
      en = 1'b0;
      #1 expect_off("after en fell");
      cycles(3);
    end

    // abort during the charge, at its first, a middle and its last cycle
    for (int into = 0; into < 3; into++) begin
      start_case($sformatf("en low during the charge, case %0d", into));
      charge = 4'd10;
      en = 1'b1;
      wait_for_fast_charge();
      cycles((into == 0) ? 0 : (into == 1) ? 4 : 9);
      #3 en = 1'b0;
      #1 expect_off("after en fell during the charge");
      cycles(20);
      expect_off("20 cycles after the abort");
    end

    // abort during synchronisation, then a full synchroniser delay again
    start_case("en low during synchronisation");
    charge = 4'd6;
    en = 1'b1;
    cycles(1);
    en = 1'b0;
    cycles(3);
    en = 1'b1;
    check_wake(6);

    // en low while the clock is stopped, awake and during the charge
    start_case("en low with the clock stopped, awake");
    charge = 4'd5;
    en = 1'b1;
    check_wake(5);
    stop_clock();
    en = 1'b0;
    #1 expect_off("1 ns after en fell, clock stopped");
    #200 expect_off("200 ns after en fell, clock stopped");
    compare("clock stopped");
    clock_on = 1'b1;
    cycles(10);
    expect_off("after the clock restarted");

    start_case("en low with the clock stopped, charging");
    charge = 4'd12;
    en = 1'b1;
    wait_for_fast_charge();
    cycles(2);
    stop_clock();
    expect_level("fast_charge held with the clock stopped", fast_charge, 1'b1);
    en = 1'b0;
    #1 expect_off("1 ns after en fell, clock stopped");
    #200 expect_off("200 ns after en fell, clock stopped");
    clock_on = 1'b1;
    cycles(20);
    expect_off("after the clock restarted");

    // reset asserted while awake clears as en does
    start_case("rst_n low while awake");
    charge = 4'd4;
    en = 1'b1;
    check_wake(4);
    cycles(2);
    rst_n = 1'b0;
    #1 expect_off("after rst_n fell");
    cycles(5);
    expect_off("with rst_n held low and en high");

    // en already high at the reset release
    start_case("en high at the reset release");
    rst_n = 1'b0;
    en = 1'b1;
    charge = 4'd7;
    cycles(6);
    expect_off("with en high in reset");
    #3 rst_n = 1'b1;
    check_wake(7);

    // en pulses shorter than a clock period, between edges and across one
    start_case("en pulse between edges");
    charge = 4'd8;
    #3 en = 1'b1;
    #10 en = 1'b0;
    cycles(20);
    expect_off("20 cycles after a short pulse");

    start_case("en pulse across an edge");
    charge = 4'd8;
    #5 en = 1'b1;
    #20 en = 1'b0;
    cycles(20);
    expect_off("20 cycles after a pulse across an edge");
    en = 1'b1;
    check_wake(8);

    // a second wake after a power-down
    start_case("second wake after a power-down");
    charge = 4'd5;
    en = 1'b1;
    check_wake(5);
    cycles(3);
    en = 1'b0;
    cycles(3);
    expect_off("in the power-down between wakes");
    charge = 4'd9;
    en = 1'b1;
    check_wake(9);
    cycles(3);

    // every charge count again with the mode pin high before the wake
    for (int count = 0; count < 16; count++) begin
      start_case($sformatf("charge %0d in low gain", count));
      charge = count[3:0];
      low_gain = 1'b1;
      en = 1'b1;
      check_wake(length_of(count));
      expect_level("low_gain_en awake in low gain", low_gain_en, 1'b1);
      cycles(4);
      en = 1'b0;
      #1 expect_off("after en fell");
      cycles(3);
    end

    // mode edges around the wake, charge 6: bias_en on edge 3, the release on
    // edge 9 and ready on edge 10 unless a mode edge holds it
    start_case("mode edge at bias_en");
    charge = 4'd6;
    low_gain = 1'b1;
    cycles(3);
    expect_off("with the pin high before the wake");
    en = 1'b1;
    to_edge(WakeEdge - 1);
    expect_off("before the wake");
    to_edge(WakeEdge);
    expect_level("bias_en at the wake", bias_en, 1'b1);
    expect_level("low_gain_en at the wake", low_gain_en, 1'b1);
    expect_ready_on(10);

    start_case("mode edges during the charge");
    charge = 4'd6;
    en = 1'b1;
    mode_for_edge(5, 1'b1);
    expect_mode_on(5, 1'b1);
    mode_for_edge(8, 1'b0);
    expect_mode_on(8, 1'b0);
    expect_level("fast_charge on the last charge cycle", fast_charge, 1'b1);
    expect_ready_on(10);

    start_case("mode edge at the release");
    charge = 4'd6;
    en = 1'b1;
    mode_for_edge(9, 1'b1);
    to_edge(8);
    expect_level("fast_charge before the release", fast_charge, 1'b1);
    expect_mode_on(9, 1'b1);
    expect_level("fast_charge at the release", fast_charge, 1'b0);
    expect_ready_on(11);

    start_case("mode edge at the cycle ready would rise");
    charge = 4'd6;
    en = 1'b1;
    mode_for_edge(10, 1'b1);
    expect_mode_on(10, 1'b1);
    expect_level("ready on the edge of the mode change", ready, 1'b0);
    expect_ready_on(12);

    start_case("mode edges at the release and the next edge");
    charge = 4'd6;
    en = 1'b1;
    mode_for_edge(9, 1'b1);
    mode_for_edge(10, 1'b0);
    expect_mode_on(10, 1'b0);
    expect_ready_on(12);

    start_case("mode toggling through the release");
    charge = 4'd6;
    en = 1'b1;
    for (int edge_index = 7; edge_index <= 12; edge_index++)
      mode_for_edge(edge_index, edge_index % 2);
    expect_mode_on(12, 1'b0);
    expect_ready_on(14);

    start_case("mode pulse between edges");
    charge = 4'd6;
    en = 1'b1;
    to_edge(7);
    #3 low_gain = 1'b1;
    #10 low_gain = 1'b0;
    expect_ready_on(10);
    cycles(3);
    expect_level("low_gain_en after a short pulse", low_gain_en, 1'b0);

    // after ready the mode follows the pin and ready stays high
    start_case("mode edges after ready");
    charge = 4'd4;
    en = 1'b1;
    expect_ready_on(8);
    mode_for_edge(12, 1'b1);
    expect_mode_on(12, 1'b1);
    expect_level("ready on the edge of the mode change", ready, 1'b1);
    for (int edge_index = 13; edge_index <= 24; edge_index++) begin
      to_edge(edge_index);
      expect_level("ready while the mode toggles", ready, 1'b1);
      expect_level("bias_en while the mode toggles", bias_en, 1'b1);
      if (edge_index <= 20) low_gain = edge_index % 2;
    end
    expect_level("low_gain_en after the toggles", low_gain_en, 1'b0);
    en = 1'b0;
    #1 expect_off("after en fell");

    // the pin wakes nothing with en low, and en low clears the mode at once
    start_case("mode pin with en low");
    charge = 4'd5;
    for (int cycle = 0; cycle < 20; cycle++) begin
      #(cycle % 7 + 1) low_gain = !low_gain;
      @(negedge clk);
      expect_off("with en low and the pin toggling");
    end
    low_gain = 1'b1;
    en = 1'b1;
    check_wake(5);
    expect_level("low_gain_en awake in low gain", low_gain_en, 1'b1);
    cycles(2);
    #3 en = 1'b0;
    #1 expect_off("1 ns after en fell in low gain");
    cycles(5);
    expect_off("with en low and the pin high");

    start_case("en low in low gain with the clock stopped");
    charge = 4'd4;
    low_gain = 1'b1;
    en = 1'b1;
    check_wake(4);
    stop_clock();
    expect_level("low_gain_en held with the clock stopped", low_gain_en, 1'b1);
    en = 1'b0;
    #1 expect_off("1 ns after en fell, clock stopped");
    #200 expect_off("200 ns after en fell, clock stopped");
    clock_on = 1'b1;
    cycles(10);
    expect_off("after the clock restarted");

    // reset clears the mode like the other outputs, and both synchronisers
    // take their pins on the same edges after the release
    start_case("mode across reset");
    charge = 4'd4;
    low_gain = 1'b1;
    en = 1'b1;
    check_wake(4);
    expect_level("low_gain_en before the reset", low_gain_en, 1'b1);
    cycles(2);
    #3 rst_n = 1'b0;
    #1 expect_off("1 ns after rst_n fell in low gain");
    for (int cycle = 0; cycle < 6; cycle++) begin
      #3 low_gain = !low_gain;
      @(negedge clk);
      expect_off("in reset with the pin toggling");
    end
    low_gain = 1'b1;
    #3 rst_n = 1'b1;
    @(negedge clk);
    low_gain = 1'b0;
    to_edge(WakeEdge - 1);
    expect_off("before the wake");
    expect_mode_on(WakeEdge, 1'b1);
    expect_level("bias_en with the mode at the wake", bias_en, 1'b1);
    expect_mode_on(WakeEdge + 1, 1'b0);
    expect_ready_on(WakeEdge + 4 + 1);

    clock_on = 1'b0;
    #100;
    if (checks == 0) fail("no check ran");
    $display("%0d cases, %0d checks", cases, checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  // a hung bench stops without a figure
  initial begin
    #1ms;
    $fatal(1, "the bench did not finish within 1 ms");
  end

endmodule
