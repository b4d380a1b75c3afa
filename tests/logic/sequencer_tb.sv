`timescale 1ns / 1ps

module sequencer_tb;

  localparam real HALF_PERIOD = 100.0;      // 5 MHz pixel clock
  localparam int  READY_EDGE = 32;          // the first edge after pd falls is edge 1
  localparam int  READY_EDGE_IN_SETUP = 33; // counted from the edge that pd falls at or just after

  logic clk = 1'b0;
  logic pd = 1'bx;
  logic ready;
  logic clock_running = 1'b0;

  sequencer dut (.clk(clk), .pd(pd), .ready(ready));

  // CLOCK
  // edge_count is raised before clk, so every process woken by the edge sees the new count.
  int edge_count = 0;

  always begin
    #(HALF_PERIOD);
    if (clock_running) begin
      if (!clk) edge_count++;
      clk = !clk;
    end
  end

  // REFERENCE MODEL
  // Rising edges seen with pd low. pd driven low in the time step of an edge changes after the
  // edge, so that edge is not counted, as for a release inside the setup window.
  int   model_edges = 0;
  logic model_ready;

  always @(posedge clk) if (pd === 1'b0) model_edges++;
  always @(pd) if (pd !== 1'b0) model_edges = 0;

  assign model_ready = (pd === 1'b0) && (model_edges >= READY_EDGE);

  // CHECKS
  int    failures = 0;
  int    checks = 0;
  logic  checking = 1'b0;
  string case_name = "power-up with pd high";
  int    rise_edge = -1;  // edge_count when ready last rose, -1 while low

  task automatic fail(string what);
    failures++;
    $display("FAIL %s, %0t: %s", case_name, $realtime, what);
  endtask

  task automatic compare(string where);
    checks++;
    if (ready !== model_ready)
      fail($sformatf("%s: ready %b, model %b", where, ready, model_ready));
  endtask

  always @(posedge clk)
    if (checking) begin
      #1;
      compare($sformatf("after edge %0d", edge_count));
    end

  always @(pd)
    if (checking) begin
      #0.1;
      compare($sformatf("after pd went %b", pd));
    end

  always @(ready) begin
    if (ready === 1'b1) rise_edge = edge_count;
    else                rise_edge = -1;
  end

  // The edge that counts as 1 is first; ready must rise on edge number expected.
  task automatic expect_ready(int first, int expected);
    checks++;
    while (edge_count < first + expected + 2) @(posedge clk);
    if (rise_edge < 0)
      fail($sformatf("ready never rose, expected on edge %0d", expected));
    else if (rise_edge - first + 1 != expected)
      fail($sformatf("ready rose on edge %0d, expected %0d", rise_edge - first + 1, expected));
  endtask

  task automatic expect_low(string where);
    checks++;
    if (ready !== 1'b0) fail($sformatf("%s: ready %b, expected 0", where, ready));
  endtask

  // RELEASES
  // Each returns the edge_count of the edge that counts as 1.
  task automatic release_clock_low(output int first);
    @(negedge clk);
    #50 pd = 1'b0;
    first = edge_count + 1;
  endtask

  task automatic release_clock_high(output int first);
    @(posedge clk);
    #50 pd = 1'b0;
    first = edge_count + 1;
  endtask

  task automatic raise_pd_clock_low;
    @(negedge clk);
    #50 pd = 1'b1;
  endtask

  // CASES
  int first;

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // pd is unknown while vdd ramps, then held high, and the flops start unknown
    clock_running = 1'b1;
    #30 pd = 1'b1;
    checking = 1'b1;
    #0.1 expect_low("pd just asserted");
    repeat (6) @(posedge clk);

    case_name = "normal release, clk low";
    release_clock_low(first);
    expect_ready(first, READY_EDGE);
    repeat (100) @(posedge clk);  // no wrap of the counter

    case_name = "normal release, clk high";
    raise_pd_clock_low;
    repeat (3) @(posedge clk);
    release_clock_high(first);
    expect_ready(first, READY_EDGE);

    case_name = "50 ns pd glitch mid-count, clk high";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    release_clock_low(first);
    while (edge_count < first + 14) @(posedge clk);
    #20 pd = 1'b1;
    #50 pd = 1'b0;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);

    case_name = "50 ns pd glitch mid-count, clk low";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    release_clock_low(first);
    while (edge_count < first + 9) @(posedge clk);
    #120 pd = 1'b1;
    #50 pd = 1'b0;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);

    case_name = "50 ns pd glitch with ready high";
    repeat (5) @(posedge clk);
    #120 pd = 1'b1;
    #0.1 expect_low("during the glitch");
    #49.9 pd = 1'b0;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);

    case_name = "pd raised mid-count";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    release_clock_low(first);
    while (edge_count < first + 19) @(posedge clk);
    raise_pd_clock_low;
    repeat (4) @(posedge clk);
    expect_low("pd high after 20 edges");
    release_clock_low(first);
    expect_ready(first, READY_EDGE);

    case_name = "clk stopped high, pd raised";
    @(posedge clk) clock_running = 1'b0;
    #300 pd = 1'b1;
    #1000 expect_low("clk stopped, pd high");
    pd = 1'b0;
    #1000 expect_low("clk stopped, pd released");
    clock_running = 1'b1;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);

    case_name = "clk stopped low, pd raised";
    @(negedge clk) clock_running = 1'b0;
    #300 pd = 1'b1;
    #1000 expect_low("clk stopped, pd high");
    pd = 1'b0;
    #1000 expect_low("clk stopped, pd released");
    clock_running = 1'b1;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);

    case_name = "pd falls at an edge";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    @(posedge clk) pd <= 1'b0;
    first = edge_count;
    expect_ready(first, READY_EDGE_IN_SETUP);

    case_name = "pd falls 1 ps after an edge";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    @(posedge clk) #0.001 pd = 1'b0;
    first = edge_count;
    expect_ready(first, READY_EDGE_IN_SETUP);

    case_name = "pd falls 1 ns before an edge";
    raise_pd_clock_low;
    repeat (2) @(posedge clk);
    @(negedge clk) #99 pd = 1'b0;
    first = edge_count + 1;
    expect_ready(first, READY_EDGE);
    repeat (40) @(posedge clk);

    checking = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hang must not pass, so the watchdog ends the run without the figure line.
  initial begin
    #5_000_000;
    $display("FAIL watchdog: the bench did not finish");
    $finish;
  end

endmodule
