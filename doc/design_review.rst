Design review
=============

The plan of the channel was reviewed before design work started, by working concrete cases through
it at the worst corner. Each fault below had a failing case. The plan was changed to fix it, and the
last column names the run that covers the fix. A fix whose part is not built yet is marked as not
yet covered. The cases R11 and later came from a second reading of the plan. The figures in the
failing cases come from those reviews of the plan, not from a simulation of this project; the runs
in the last column measure the fixed design.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 24 32

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocker
     - On ss_cold the regular-Vt sample switch has a dead zone. The NMOS and PMOS thresholds add up
       to about 2.0 V against a 1.71 V supply, so hold stalls short of x for signals above about
       160 mV.
     - Both transmission gates use nfet_01v8_lvt and pfet_01v8_lvt. vclamp is 1.45 V, so hold
       spans 0.98 V to 1.45 V, where the LVT PMOS keeps its overdrive.
     - cds testbench (switch resistance at hold 0.98 V, 1.2 V and 1.45 V, every corner), rows
       nonlinearity and function at ss_cold.
   * - R2
     - blocker
     - Preamp settling is slew limited. A weak-inversion pair slews at about 20 V/us, and the 1.0 V
       reset step after a full-scale pixel at 0.9 V reset leaves 3 mV to 27 mV in the next pixel.
     - tc moves to 90 ns and ts to 190 ns. The preamp needs 50 V/us, f0 of 30 MHz or more on
       ss_cold and 65 degrees in both load states, so that both worst steps settle to 0.3 mV.
     - The 40-pixel pattern holds the worst steps (rows function_tt and function). Project rows
       preamp_settling, preamp_slew and preamp_bandwidth, and the row stability.
   * - R3
     - major
     - The old f0 band of 16 MHz to 25 MHz was narrower than the corner spread of res_high_po and
       cap_mim_m3_1, so the noise at ff_hot was understated.
     - f0 is set at ss_cold by settling, the pair's gm tracks 1/R of the bias, feedback uses
       2.5 kohm per resistor, and the noise is budgeted per corner.
     - Not yet covered: the model bench prints noise and f0 at every corner once the model exists.
       The preamp testbench prints f0 at every corner now.
   * - R4
     - major
     - When phs closes, the old hold value shares charge with x and pulls it by about 92 mV, and
       with the old timing x had 20 ns to recover through the clamp PMOS alone.
     - phs rises at 50 ns, 40 ns before tc. The clamp path with the vclamp source stays below
       500 ohm, and vclamp is a decoupled source.
     - Project row clamp_path. The pattern has a full-scale pixel before a dark one (row function).
   * - R5
     - major
     - The follower's Vgs is about 0.6 V on ss_cold, so with hold at 0.83 V out would be 0.17 V,
       with its sink at the knee.
     - vclamp is 1.45 V, so out stays between about 0.35 V and 0.85 V on ss_cold.
     - Row nonlinearity at ss_cold over the full signal range, follower testbench (out at
       hold 0.98 V).
   * - R6
     - blocker
     - In power-down the preamp output stage stays driven. At in = 1.1 V about 40 uA flows from vdd
       through Rf and Rg into vref. The start-up circuit also meets the zero-current state that pd
       forces.
     - The preamp's pd input pulls its second-stage gate to vdd, so out floats. pd disables the
       start-up.
     - Row pd_current (supply testbench with in at 1.1 V and the phases toggling). Row startup
       with a pd release from the zero-current state.
   * - R7
     - major
     - The power-down budget left out the sequencer. Seven flops clocked at 5 MHz draw 0.85 uA to
       1.7 uA at ff_hot.
     - The counter's clock is gated off while pd is high, and the logic has its own 0.3 uA line.
     - Not yet covered: the sequencer is not built. The supply testbench keeps the phases toggling
       in power-down.
   * - R8
     - major
     - pd reached the sequencer only through its synchroniser, so ready stayed high after pd rose,
       a pd glitch collapsed the bias while ready stayed high, and ready was unknown at power-up.
     - pd clears the synchroniser, the counter and ready at once and is released synchronously.
     - Not yet covered: the sequencer and its self-checking testbench are not built.
   * - R9
     - major
     - The start-up and wake-up figures could pass a dead circuit and fail a good one.
     - start_us counts from the later of ramp end and pd release, is never negative, and is not
       printed when the final current is outside half to twice its design value. wake_us compares
       out with a run that never powered down, on a pattern that changes every pixel.
     - Row startup and the planted fault that removes the bias start-up. Row wakeup. The
       measurement code's tests in tests/test_measure.py.
   * - R10
     - blocker
     - On ss_cold an nfet_01v8_lvt input pair needs about 0.59 V of Vgs, so at in = 0.6 V its tail
       has no headroom. A pfet_01v8_lvt pair fails at in = 1.1 V instead.
     - A native nfet_03v3_nvt pair into a folded cascode, in saturation with its tail from 0.6 V to
       1.1 V on ss_cold.
     - Project rows preamp_pair_headroom and preamp_tail_headroom (preamp testbench at in = 0.6 V
       and 1.1 V, every corner), row nonlinearity at 0.9 V reset on ss_cold.
   * - R11
     - major
     - With the supply ramping while pd is already low, pd never toggles, so the synchroniser
       flops, the counter and ready power up in arbitrary states. ready can be high at once, or
       rise after a few clocks, while the bias is still starting.
     - Not yet covered: the sequencer is not built. Its description requires a power-on clear of
       the same flops, or a port rule that pd is held high until vdd is valid, and its testbench
       must start from a supply ramp with pd low.
     - Listed in signoff/pending under the sequencer.
