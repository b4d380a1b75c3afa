// Wake-up sequencer: raises ready on the 32nd rising clk edge after pd falls.
module sequencer (
  input  logic clk,
  input  logic pd,    // high clears every flop at once, held high until vdd is valid
  output logic ready
);

  // CLOCK GATE
  // The kit's clock-gate cell sits at the clk pin, so that with pd high clk reaches nothing else
  // and the flow builds its clock tree behind the gate only. A latch and an AND gate in RTL would
  // get a tree on clk, whose buffers switch in power-down. The cell's latch takes the enable while
  // clk is low, so gated_clk never gets a runt pulse.
  logic gated_clk;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(!pd), .GCLK(gated_clk));

  // RELEASE SYNCHRONISER
  logic [1:0] release_sync;

  always_ff @(posedge gated_clk or posedge pd)
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};

  // CYCLE COUNTER
  // Counting starts on the third edge, so ready, registered on count 29, rises on edge 32.
  localparam int unsigned READY_COUNT = 29;

  logic [4:0] count;

  always_ff @(posedge gated_clk or posedge pd)
    if (pd)                            count <= '0;
    else if (release_sync[1] && !ready) count <= count + 5'd1;

  always_ff @(posedge gated_clk or posedge pd)
    if (pd)                        ready <= 1'b0;
    else if (count == READY_COUNT) ready <= 1'b1;

endmodule
