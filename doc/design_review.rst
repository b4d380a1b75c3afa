Design review
=============

The plan of the channel was reviewed before design work started, by working concrete cases through
it at the worst corner. Each fault below had a failing case. The plan was changed to fix it, and the
last column names the run that covers the fix. A fix whose part is not built yet is marked as not
yet covered. The cases R11 and later came from a second reading of the plan. The figures in the
failing cases of R1 to R11 come from those reviews of the plan, not from a simulation of this
project; the runs in the last column measure the fixed design.

R12 to R16 came from the review of the first cut, whose failing cases were simulated on its
schematic. R17 to R21 came from a review of the plan for the corner and layout work, by reading the
project's files and the sign-off command's help. R22 to R26 came from a review of the plan for the
model, the sequencer and the datasheet, whose failing cases were worked by hand and, for R22, with
the model's integration on a known spectrum.

R27 to R34 came from a review of the signed-off channel, which reran the model's noise integral
from the model testbench's own files, read the model testbench against the specification's gain
row, and read the drawn preamp with a resistance extraction made outside the sign-off. R35 to R39
came from a review of the plan for the main-figure stage, which reran the model's decks with
variants; their fixes amend those of R27, R28 and R30. R51 came from a transient of the flow's
routed sequencer in power-down.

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
     - The model testbench prints noise_uv and f0_mhz at every corner (rows noise and model_f0), and
       the preamp testbench prints its own f0 at every corner.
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
     - Row pd_current and the stretch row pd_current_corners: the supply testbench runs the
       routed sequencer as standard cells with clk and the phases toggling in power-down.
   * - R8
     - major
     - pd reached the sequencer only through its synchroniser, so ready stayed high after pd rose,
       a pd glitch collapsed the bias while ready stayed high, and ready was unknown at power-up.
     - pd clears the synchroniser, the counter and ready at once and is released synchronously.
     - Rows logic_bench (cases pd glitch, pd mid-count, clk stopped, pd in the setup window) and
       logic_reset, and row ready_edge on the transistors.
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
     - The port rule of R24: pd must be held high until vdd is valid, as the pin table and the
       datasheet state. A power-on clear was not built, because it needs an analog block and a port
       that the design lacks.
     - Closed by the port rule. logic_bench starts from power-up with pd high and checks that
       ready is 0 from the first edge.
   * - R12
     - major
     - The block testbenches fed nbias from an ideal 10 uA source, which hides the bias cell's
       spread (6.9 uA at ss_cold to 14.9 uA at ff_hot). Fed by the bias cell, the first-cut preamp
       slewed at 46 V/us at ss_cold and took 126 ns to settle at ff_hot, while nbf, pcas and pfold
       recovered from the step's kick.
     - Every block testbench takes its bias from the bias cell and drives its block through its
       neighbour or the CCD stage's impedance. The tail rose to 30 units with the fold at 1.35 times
       it, the Miller units grew, the nbias filter fell from 28 kohm to 3 kohm and the fold
       reference got 2 pF (doc/note_preamp_slew.rst).
     - Project rows preamp_slew, preamp_settling, preamp_bandwidth and the headroom rows at every
       corner with the bias cell; the mismatch runs in doc/mismatch.rst.
   * - R13
     - major
     - The function rows' 2 mV tolerance hides pattern memory. At ff_hot the first cut's worst
       pixel was 1.05 mV off the best-fit line, more than 0.2 % of the output full scale.
     - The channel testbench also prints its worst pixel off a plane fitted in signal and reset
       level. The locked function rows keep their definition.
     - Project row worst_pixel (at most 0.9 mV, every corner).
   * - R14
     - major
     - The first cut's noise, about 10 nV/rtHz at 10 MHz and 34 nV/rtHz at 100 kHz at the
       preamp's input, cannot meet the stretch row.
     - The preamp testbench prints its input-referred densities at every corner. The rework for
       slew moved the white density to 9.5 nV/rtHz at tt. The budget's 6.5 nV/rtHz needs about
       twice the preamp current at the same slew rate and f0, more than the active-current limit
       leaves, so the design stops there (doc/note_preamp_noise.rst).
     - Preamp testbench densities at every corner, and the model's rows noise and noise_stretch
       (the stretch row is missed).
   * - R15
     - minor
     - The leaf schematics were grids typed out from Python tables, with no wire, so a folded
       cascode could not be recognised.
     - The leaf schematics are drawn in xschem as their topology reads, with the reason for each
       size beside its device, and the generator is retired.
     - netgen matched each redrawn cell with the netlist it replaced, once; reading at review.
   * - R16
     - major
     - The stability testbench broke the loop between two sub-cells that exist only in the
       schematic, so once the preamp is drawn and extracted flat the loop could not be broken.
     - The preamp has the feedback tap fb and the inverting input inn as separate pins, which the
       level above joins.
     - Row stability on the channel, and the preamp configuration's stability row on the
       extracted preamp.
   * - R17
     - blocker
     - The preamp testbench read the headroom from device parameters, which an extracted netlist
       does not have, so every preamp row would fail once the layout key lands.
     - Headroom is taken from the tail and fold nodes against stated saturation allowances of
       0.17 V for the pair and 0.26 V for the tail, above the worst vdsat on the schematic.
     - Project rows preamp_pair_headroom and preamp_tail_headroom, run on the schematic and on the
       extracted preamp.
   * - R18
     - major
     - The planted start-up fault patched the generator's table, so retiring the generator would
       leave the patch with nothing to apply to.
     - The patch edits the drawn bias schematic, and its build is the netlist rule.
     - The faults check in CI (row startup).
   * - R19
     - major
     - The noise budget did not close at the old f0 bound of 55 MHz: 6.5 nV/rtHz gives 85 uV, and
       with kT/C and flicker the total is above 95 uV.
     - The densities are printed with a noiseless source resistor. The model's f0 is held to
       48 MHz at ff_hot. The Miller units grew to the largest MIM size with the tail and fold
       currents, so that the slew rate at ss_cold holds (doc/note_preamp_f0.rst).
     - Preamp testbench densities at every corner, and the model's rows model_f0 and noise.
   * - R20
     - major
     - A line fitted through pixels whose resets span 0.9 V to 1.1 V carries half the reset
       dependence as well as the nonlinearity, so the worst-pixel row could not hold within the
       other budgets.
     - The worst pixel is taken off a plane in signal and reset level, and the budget splits
       0.9 mV into 0.6 mV of nonlinearity and 0.3 mV of memory. The pedestal testbench also prints
       the reset dependence at full-scale signal.
     - Project row worst_pixel; pedestal_full_scale_mv in the pedestal testbench.
   * - R21
     - minor
     - The mismatch rule "within a fifth of its limit" never triggers on a row whose limit is zero,
       and the mismatch runs covered only tt and ss_cold.
     - A zero limit takes a margin in its own unit (20 mV for headroom), and the mismatch runs
       cover ff_hot as well.
     - doc/mismatch.rst.
   * - R22
     - major
     - noise_uv depended on how .noise is swept. Referred to the testbench's level node through
       1 kohm and 3 pF, a white amplifier shows a density rising as f² above 53 MHz, and the
       integral grows with the stop frequency. A two-stage amplifier's own input-referred density
       also rises above f0, and ngspice's dec 20 grid undersamples 4 sin²(πfΔt), which repeats every
       10 MHz (85 % of the variance).
     - The spectrum is referred to the amplifier's own input pin and integrated on a 10 kHz linear
       grid to a stated 1 GHz stop. Beside noise_uv the model prints noise_out_uv from the output
       density at pre with no extra pole and the share of the variance above 3·f0. The stop and
       the referral were later replaced by those of R27 and R35.
     - tests/test_model.py (the CDS transfer at 1/(2Δt) and white noise through one pole from a
       dec 20 grid, to 1 %); the model testbench's figures at every corner.
   * - R23
     - major
     - The synthesised sequencer in spice/altcor.spice would put about 350 transistors into every
       deck, several times the analog core, and take CI far past its time.
     - The analog top level keeps its ports. A wrapper with clk and ready, spice/altcor_clocked.spice,
       adds the sequencer for the wakeup and supply testbenches only.
     - Rows ready_edge, ready_after_wake, active_current and pd_current with the sequencer; the
       CI time in the README.
   * - R24
     - major
     - Power-up with pd low cannot be defined with the ports clk, pd and ready. Every flop starts
       unknown in Icarus, the counter stays unknown with pd low, and a testbench compared with a
       reference model that is itself unknown checks nothing.
     - The port rule: pd is held high until vdd is valid. The testbench case is power-up with pd
       high, and the testbench compares against known values only.
     - Rows logic_bench and logic_reset; R11 closed.
   * - R25
     - major
     - A planted slip inside a block is caught by no model row, because the model measures G, k,
       f0 and the follower gain again from the faulty netlist, so model_gain cannot move, and the
       noise row needs a large rise.
     - A project row holds the model's f0 between 30 MHz and 48 MHz at every corner, the bounds of
       the settling and noise budgets. The planted slip leaves one Miller unit unconnected.
     - Row model_f0, and the planted fault tests/faults/miller_unit_open.patch, whose doubled f0
       fails it. It failed the noise row as well until C6 at out (R27) held the noise under
       250 uV.
   * - R26
     - minor
     - The datasheet could not give a minimum and maximum for the supply currents, because
       signoff runs a testbench only at the corners that its rows name.
     - Stretch rows on supply.active_ma and supply.pd_ua at every corner, printed and gating
       nothing.
     - Rows active_current_corners and pd_current_corners; the datasheet's supply lines.
   * - R27
     - blocker
     - noise_uv stopped its integral at 1 GHz, where the weighted density is still on a plateau.
       From the model testbench's own files the formula gave 205.7 / 199.2 / 216.7 uV to 1 GHz and
       271.1 / 255.2 / 297.2 uV to 10 GHz (tt / ss_cold / ff_hot). Even for white noise the 1 GHz
       stop drops 2·f0/(π·stop) of the variance, 3.2 % at 50 MHz.
     - The .ac and .noise sweeps reach 10 GHz and the integral runs to their end, with the tail
       beyond added from a power law fitted to the envelope 2·S_pre/G² over the last half decade.
       The testbench prints tail_pct and fails when the envelope falls slower than f^-1.5 there or
       the tail is above 10 % of the variance. The preamp is reworked for its noise above 3·f0:
       C6, a 1.2 pF MIM from out to vss, loads the output node, and the nulling resistor R6 is
       lengthened from 1 um to 1.3 um to hold f0 under 48 MHz (third of three recorded attempts,
       note on the preamp noise above the loop's bandwidth).
     - tests/test_model.py (one-pole white noise at f0 = 50 MHz from a dec 20 sweep stopped at 1
       GHz, recovered to 1 % with its 3.2 % tail; an envelope that does not fall fails; a tail
       above 10 % fails); row noise at every corner, 175.3 / 153.6 / 203.7 uV with a tail of
       0.38 / 0.32 / 0.45 % on the redrawn cell, extracted (model runs of `make records`).
   * - R28
     - major
     - Row model_gain compared the channel run with itself: k and the follower gain were fitted
       from the same transient whose out against signal is the transistors' CDS gain, so the
       errors were 0.02 % to 0.04 % and no error in the switch-capacitor network or the follower
       could fail it.
     - k from the AC division hold/pre in the sample state with the follower and its 2 pF next
       stage (R38), the follower gain from a DC sweep of the follower alone
       (benches/model_follower.spice), G from the preamp's .ac. The channel transient gives the
       CDS gain and nothing else.
     - Row model_gain at every corner; tests/test_model.py (follower and channel readers).
   * - R29
     - minor
     - kT/C was referred to the input by G, while the charge sits at x and hold, where the gain
       from the input is G·k: 36.0 / 31.1 / 41.9 uV instead of 42.1 / 36.3 / 49.4 uV.
     - kT/(Cc + Ch + Cx) at the clamp instant plus kT/Ch·(Cc + Cx)/(Cc + Ch + Cx) at the sample
       instant, both referred by G·k, with Cx from the AC division of R38.
     - tests/test_model.py (known answers); ktc_uv in the model testbench, 42.0 / 36.2 / 49.2 uV
       on the signed-off cell.
   * - R30
     - major
     - The fold sources M4 and M5 sat at the edge of saturation at ss_cold, a1 − f1 − Vdsat of −3
       mV to +3 mV, and no row read it.
     - a1 up: R1 and R2 from 2 um to 12 um wide, which takes their drop from 145 mV to 24 mV at
       tt, with R3 and M6 rescaled so that the fold current stays 400 uA; M10 from 2 um to 2.4 um
       long, which lowers f1. The preamp testbench prints fold_margin_v from node voltages (note
       on the fold sources at ss_cold).
     - Rows fold_margin and fold_margin_low_supply, 30 mismatch samples: on the redrawn cell the
       worst sample keeps 0.035 V at ss_cold and 0.211 V at ff, 85 C, 1.71 V against 0.02 V,
       extracted (`make mismatch`, record Mismatch).
   * - R31
     - blocker
     - The drawn preamp's supplies were 0.8 um metal3 tracks joined to metal4 trunks by one via3
       each, with the ports at one corner. A resistance extraction put the sources of the tail M3
       and the sink M19 about 18 mV above the vss port, and the tail lost about 20 % of its
       current, which the capacitance-only sign-off cannot see.
     - Supply straps sized for the current at ff_hot with via arrays at every joint, the vss port
       where row 1's current enters, one local ground for M3, M19, M7, M11 and the bias reference.
     - The recorded resistance extraction (`make resistance` on commit 2e39212, note on the
       preamplifier supply resistance): at most 1.25 mV at tt (M4) and 1.90 mV at ff_hot (M14)
       from a supply port to a current source's source, straps at most 0.63 mA/um against the
       kit's 6.8 mA/um; preamp rows on the extracted cell.
   * - R32
     - major
     - R1 and R2 sat two rows below the fold sources, about 58 Ω of track away, and the fold
       current fell about 13 %; the tail reached the pair through about 88 Ω.
     - R1 to R3 beside M4 to M6 on one vdd strap, a1 and a2 short and wide with several vias a
       head, a direct wide strap from the tail to the pair.
     - The recorded resistance extraction (commit 2e39212): 1.25 mV and 1.11 mV to M4 and M5 at tt, 1.23 mV from
       the tail to the pair's sources; preamp rows.
   * - R33
     - major
     - The tap rings were bare local interconnect tied to their supply at one corner, up to 2.15
       kΩ from the far side to the supply.
     - Every ring strapped in metal1 with contacts at minimum pitch and tied to its supply on
       every side, every 10 um to 15 um.
     - DRC in signoff/preamp.toml; the recorded resistance extraction, every ring within 17 Ω to
       21 Ω of its supply port.
   * - R34
     - minor
     - The pair's gate fingers were contacted at one end, about 305 Ω effective, which no
       simulation sees because the kit's models have no gate resistance.
     - Both ends of the pair's gates contacted.
     - Reading of layout/preamp.tcl.
   * - R35
     - blocker
     - Above 1 GHz the density referred through the simulated response measures coupling, not
       noise: the magnitude of pre/inp falls to 0.063 at 1 GHz and 0.007 at 10 GHz, set by feedthrough, and a
       noiseless 5 fF from inp to pre moved the figure from 271.1 to 242.8 uV.
     - S_pre is referred through the model's own G/(1 + jf/f0), so the integrand is S_pre(f)·4
       sin²(πfΔt)/G².
     - tests/test_model.py (a response with a feedthrough floor above f0 leaves noise_uv within 1
       %); row noise.
   * - R36
     - major
     - The schematic read the noise 19 % to 21 % low against the extracted cell and put f0 at
       ss_cold below the window, so attempts judged on the schematic would mislead.
     - Each attempt is judged on the extracted cell, or on a schematic annotated from the
       extraction at inp, o1, z and pre and shown to agree within 5 % first.
     - The note on the preamp noise above the loop's bandwidth: the annotated schematic agreed
       with the drawn cell within 1.5 % in noise and 3.9 % in f0 before any attempt, and the kept
       attempt on the redrawn cell, extracted, reads 175.3 / 153.6 / 203.7 uV (model runs of `make
       records`) against 178.3 / 156.4 / 207.1 uV annotated.
   * - R37
     - major
     - The weighted integrand is exactly zero at 10 GHz, so a power law fitted to it is undefined;
       a slope near f^-2 with an 8 % to 10 % tail fails a 5 % rule; a white-noise test with a 0.3
       % tail passes with the tail missing.
     - The tail is fitted to the envelope 2·S_pre/G², the rule is the slope and a 10 % share, and
       the known answer stops at 1 GHz so that its 3.2 % tail must be recovered.
     - tests/test_model.py.
   * - R38
     - major
     - k from the cds cell's capacitances left out the follower's input and the switch devices,
       about 2.5 % high against a 1 % row.
     - k and Cx from the AC division hold/pre in the sample state with the follower and its next
       stage attached.
     - Row model_gain; k in the model testbench, 0.7663 / 0.7701 / 0.7617.
   * - R39
     - major
     - Lowering pcas by 0.1 V to free the fold sources takes the pair margin at ff, 85 C, 1.71 V
       from 0.071 V to about −0.03 V; fold and pair margins there share about 0.105 V.
     - A cascode bias that tracks the fold source, or a smaller drop across R1 and R2 with its
       noise cost recorded, keeping the pair's worst sample 20 mV above its row at the low-supply
       crossing.
     - Rows fold_margin, fold_margin_low_supply and preamp_pair_headroom_low_supply: the pair's
       worst sample at ff, 85 C, 1.71 V keeps 0.027 V, 27 mV above its row, on the redrawn cell,
       extracted (`make mismatch`, record Mismatch).
       The smaller drop across R1 and R2 costs 3.4 % of noise_uv (note on the fold sources at
       ss_cold).
   * - R51
     - major
     - The flow put seven clock buffers ahead of the RTL clock gate, 2.36 uA in power-down at
       ff_hot (supply testbench, commit 8457c35, extracted cells).
     - The kit's clock-gate cell at the clk pin.
     - Rows pd_current and pd_current_corners, routed netlist.
   * - R52
     - major
     - A single 1.1 V reset pixel moved out 1.22 mV at ff, 85 C, 1.71 V: pair headroom, and the
       tail's kick on nbias.
     - Regular-Vt cascode-bias diode; a local diode for tail and sink.
     - Rows pedestal_single_pixel and pedestal_single_pixel_low_supply.
