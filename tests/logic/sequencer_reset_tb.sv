`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real HALF_PERIOD = 100.0;  // 5 MHz pixel clock

  logic clk = 1'bx;
  logic pd = 1'bx;
  logic ready;
  logic clock_running = 1'b0;
  logic asserted = 1'b0;

  sequencer dut (.clk(clk), .pd(pd), .ready(ready));

  // CLOCK
  always begin
    #(HALF_PERIOD);
    if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // SAMPLES
  // ready is sampled every 10 ns and just after every clk and pd edge, from the moment pd is
  // first asserted.
  int samples = 0;
  int unknown = 0;

  task automatic sample_ready(string where);
    samples++;
    if (ready !== 1'b0 && ready !== 1'b1) begin
      unknown++;
      $display("UNKNOWN ready %b %s, %0t", ready, where, $realtime);
    end
  endtask

  always #10 if (asserted) sample_ready("on the 10 ns grid");
  always @(clk) if (asserted) #0.1 sample_ready("after a clk edge");
  always @(pd) if (asserted) #0.1 sample_ready("after a pd edge");

  // RUN
  initial begin
    $timeformat(-9, 1, " ns", 0);

    // clk and pd unknown while vdd ramps, one clk edge before pd is defined
    #20 clock_running = 1'b1;
    #230 pd = 1'b1;
    #0.1 asserted = 1'b1;
    sample_ready("as pd is asserted");
    #2000;

    // release, count, ready
    pd = 1'b0;
    #8000;

    // glitch and a second count
    #130 pd = 1'b1;
    #50 pd = 1'b0;
    #8000;

    // clk stopped, pd raised and released
    clock_running = 1'b0;
    #500 pd = 1'b1;
    #1000 pd = 1'b0;
    #1000 clock_running = 1'b1;
    #8000;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
