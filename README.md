# ALTCOR

ALTCOR is a correlated double-sampling read-out channel for a CCD or floating-diffusion image
sensor, built as a SKY130 hard macro. It takes the sensor output directly, amplifies it by 2,
subtracts the reset level from the signal level on a clamp capacitor, holds the difference and
buffers it for the next stage. It runs at 5 MS/s on 1.71 V to 1.89 V from -20 C to 85 C and has a
power-down pin, and a small sequencer raises ready 32 pixel clocks after power-down is released. The
datasheet is doc/datasheet.md.

```
            vref               vclamp      phc    phs            pd
             |                   |          |      |             |
 in ──► [ preamp  G=2 ]──pre──|| Cc ──x──┬─[TG clamp]     [ bias: beta multiplier,
 (CCD     drawn: two-stage   4 pF        └─[TG sample]──hold──[ follower ]──► out
  stage)  Miller, inn/fb                drawn: cds   |   Ch 1 pF          (2 pF next stage)
          joined at the top                         vss
        nbias, pbias from the bias to every block; pd turns every current off
```

The subtraction is a correlated clamp and sample. The clamp capacitor Cc is clamped to vclamp at
the reset level and then, through the sample switch, carries the signal level onto the hold
capacitor Ch. The held value is vclamp + k (pre(ts) - pre(tc)) with k = Cc / (Cc + Ch + Cx), 0.766
at tt with the drawn array (model testbench), so the CDS gain from the input to out is about
2 x 0.766 x 0.984 = 1.507; the channel testbench measured 1.500 at tt (extracted, run below), 0.50 % lower (row model_gain). The sample phase starts while the
clamp is still closed, so hold is reset to the clamp level in every pixel and keeps no memory of
the previous one. Once the sample switch is open, the clamp closes again within 8 ns, before the
next reset edge, so x never follows the next reset step above vdd (doc/note_hold_leakage.rst,
doc/note_cds_reclose.rst). The preamp's tail and sink take their bias from a diode of their own, so
the kick of each reset edge stays off nbias, which the follower's sink shares, and its cascode bias
tracks the cascodes' threshold, so the input pair keeps its headroom at the top of the input range
at ff, 85 C and 1.71 V; a single pixel at a 1.1 V or 0.9 V reset between 1.0 V pixels reads
within 0.063 mV of its neighbours at the three corners and 0.106 mV at ff, 85 C and 1.71 V (row pedestal_single_pixel, doc/note_pedestal_single_pixel.rst).
The preamplifier's closed-loop bandwidth is set by settling and slew at the slow corner; the white
noise after CDS grows with it (doc/note_preamp_noise.rst).

## Results

The preamp and cds are drawn (layout/preamp.tcl, layout/cds.tcl) and every channel row runs on
their extracted netlists (Magic, capacitance only). Bias and follower are schematics with junction
areas, the top level carries estimated wire loads between the blocks, and the wakeup and supply
testbenches add the sequencer as standard cells, from the flow's routed netlist. The model rows take their parameters
from the extracted preamp and cds. The datasheet (doc/datasheet.md) lists every row with what it
measures and where its figure comes from.

The table below is written by `python3 doc/datasheet_table.py --by-corner` from the run `signoff
run signoff/altcor.toml` in the fresh-clone `.ci/run` on commit 6040f02, which ended SIGNOFF PASS.
signoff prints "met on the schematic" for every row of this configuration, also where a cell is
extracted, and the table shortens it to "met". A range is over 30 mismatch samples.

| row | figure | limit | tt | ss_cold | ff_hot | other conditions | status |
|---|---|---|---|---|---|---|---|
| function_tt | channel.pixel_errors | at most 0 | 0 |  |  |  | met |
| function | channel.pixel_errors | at most 0 | 0 | 0 | 0 |  | met |
| noise | model.noise_uv | at most 250 uV | 173.7 | 152.9 | 200.7 |  | met |
| nonlinearity | linearity.nonlinearity_pct | at most 0.2 % | 0.03157 | 0.04548 | 0.04871 |  | met |
| pedestal | pedestal.pedestal_mv | at most 1 mV | 0.008392 | 0.01404 | 0.006243 |  | met |
| dark_offset | offset.dark_out_mv | at most 6.666 mV | 1.132 | 1.201 | 1.071 |  | met |
| wakeup | wakeup.wake_us | at most 5 us | 0.445 | 0.645 | 0.445 |  | met |
| active_current | supply.active_ma | at most 2.2 mA | 1.673 |  |  |  | met |
| pd_current | supply.pd_ua | at most 2 uA |  |  | 0.1606 |  | met |
| model_gain | model.gain_error_pct | at most 1 % | 0.5014 | 0.4748 | 0.5259 |  | met |
| noise_stretch | model.noise_uv | at most 100 uV | 173.7 | 152.9 | 200.7 |  | missed (stretch) |
| dynamic_range_stretch | model.dr_db | at least 69.5 dB | 64.74 | 65.85 | 63.49 |  | missed (stretch) |
| stability | stability.phase_margin_deg | at least 60 deg | 80.38 | 81.77 | 79.49 |  | met |
| startup | startup.start_us | at most 5 us | 0.2723 | 0.3976 | 0.1935 |  | met |
| logic_bench | logic.failures | at most 0 | 0 |  |  |  | met |
| logic_reset | logic.unknown_outputs | at most 0 | 0 |  |  |  | met |
| flow_route | flow.route_violations | at most 0 | 0 |  |  |  | met |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 156.4 |  |  |  | met |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.156 |  |  |  | met |
| worst_pixel | channel.pixel_residual_mv | at most 0.9 mV | 0.1339 | 0.1879 | 0.1913 |  | met |
| preamp_bandwidth | preamp.preamp_f0_mhz | at least 30 MHz | 42.74 to 47.41 | 35.96 to 40.05 | 52.47 to 57.64 |  | met |
| preamp_settling | preamp.settle_ns | at most 70 ns | 39.55 to 51 | 48.7 to 60.32 | 33.1 to 43.75 |  | met |
| preamp_slew | preamp.slew_v_per_us | at least 50 V/us | 75.9 to 81.34 | 55.44 to 60.46 | 87.89 to 93.92 |  | met |
| preamp_pair_headroom | preamp.pair_margin_v | at least 0 V | 0.2952 | 0.2965 | 0.3088 |  | met |
| preamp_tail_headroom | preamp.tail_margin_v | at least 0 V | 0.3563 | 0.2948 | 0.4187 |  | met |
| fold_margin | preamp.fold_margin_v | at least 0.02 V | 0.07509 to 0.09577 | 0.04793 to 0.06721 | 0.08031 to 0.1008 |  | met |
| clamp_path | cds.r_clamp_ohm | at most 490 ohm | 210.5 | 226.6 | 201.5 |  | met |
| clamp_after_sample | cds.gap_ns | at least 1 ns | 2.087 | 3.138 | 1.558 |  | met |
| clamp_reclose | cds.reclose_ns | at most 8 ns | 5.325 | 7.401 | 4.025 |  | met |
| clamp_reclose_mismatch | cds.reclose_ns | at most 8 ns |  | 7.083 to 7.823 |  |  | met |
| bias_unit | bias.unit_ua | 5 to 20 uA | 9.846 | 6.938 | 14.89 |  | met |
| follower_linearity | follower.follower_inl_mv | at most 0.225 mV | 0.07687 | 0.0533 | 0.1227 |  | met |
| model_f0 | model.f0_mhz | 30 to 48 MHz | 38.02 | 31.7 | 47.1 |  | met |
| pedestal_single_pixel | pedestal.pedestal_single_mv | at most 1 mV | 0.04519 | 0.04865 | 0.06297 |  | met |
| active_current_corners | supply.active_ma | at most 2.2 mA | 1.673 | 1.219 | 2.488 |  | missed (stretch) |
| pd_current_corners | supply.pd_ua | at most 2 uA | 0.04214 | 0.2226 | 0.1606 |  | met (stretch) |
| ready_edge | wakeup.ready_cycles | 32 to 32 | 32 | 32 | 32 |  | met |
| ready_after_wake | wakeup.out_error_at_ready_mv | at most 1 mV | 0.0001378 | 4.668e-05 | 0.000228 |  | met |
| preamp_pair_headroom_low_supply | preamp.pair_margin_v | at least 0 V |  |  | 0.1319 to 0.154 | vdd = 1.71 | met |
| fold_margin_low_supply | preamp.fold_margin_v | at least 0.02 V |  |  | 0.07965 to 0.1024 | vdd = 1.71 | met |
| preamp_settling_low_supply | preamp.settle_ns | at most 70 ns |  |  | 34.41 to 43.1 | vdd = 1.71 | met |
| nonlinearity_low_supply | linearity.nonlinearity_pct | at most 0.2 % |  |  | 0.04944 | vdd = 1.71 | met |
| pedestal_low_supply | pedestal.pedestal_mv | at most 1 mV |  |  | 0.04786 | vdd = 1.71 | met |
| pedestal_single_pixel_low_supply | pedestal.pedestal_single_mv | at most 1 mV |  |  | 0.106 | vdd = 1.71 | met |

The noise row's figure is the converged integral (model, on the extracted preamp and cds, in the
same run); its margin to the 250 uV limit is 74.7 / 96.4 / 46.3 uV at tt / ss_cold / ff_hot, with
a tail beyond 10 GHz of 0.38 / 0.32 / 0.45 % of the variance.

The two drawn cells have their own configurations, each with its locked row, run on the extracted
cell:

| configuration | row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|---|
| signoff/preamp.toml | preamp_loop.phase_margin_deg, loaded by cds in either state | at least 60 deg | 81.0 | 82.4 | 80.1 | `signoff run signoff/preamp.toml`, commit 6040f02 |
| signoff/cds.toml | cds_pedestal.pedestal_mv, 200 mV reset step at pre | at most 1 mV | 0.014 | 0.017 | 0.001 | `signoff run signoff/cds.toml`, commit 6040f02 |

Both end SIGNOFF PASS, with no DRC error in the kit's KLayout deck and Magic's full rules and an
LVS match (preamp 39130 um2, cds 19797 um2), in the same fresh-clone run.

The noise after CDS is a model estimate from .noise, integrated to convergence with its tail
beyond 10 GHz under 0.5 % of the variance (the datasheet's Noise section gives its readings, and
doc/note_model_noise_integral.rst the earlier reading that stopped at 1 GHz). Its
margin to the 250 uV limit is the limit less the noise row's figure at each corner in the table.
The stretch rows on noise (100 uV) and dynamic range (69.5 dB) are missed at every corner, and the
active current is above 2.2 mA at ff_hot, where the specification holds it at typical only. The
preamp's f0 window and its noise are traced in doc/note_preamp_f0.rst, doc/note_preamp_noise.rst
and doc/note_preamp_hf_noise.rst, its fold sources in doc/note_preamp_fold_margin.rst, and the
drawn cell's supply resistance (`make resistance`, outside CI) in doc/note_preamp_resistance.rst.

Away from the three corners: doc/crossings.rst records each block's testbench and the model at
the crossings of the operating ranges (`make crossings`), and doc/mismatch.rst the block,
linearity and pedestal testbenches with 30 mismatch samples at each corner (`make mismatch`). Both
run outside CI, and both were rerun on the preamp with its regular-Vt cascode-bias diode and the
local bias of its tail and sink. Still open, and listed in `signoff/pending`: the preamp's f0 at
ff, 85 C with resistors and capacitors high (one sample of 30 below 30 MHz at 1.89 V and one at
1.71 V), the model's f0 outside its window at two crossings, the cds gap at that crossing (0.93 ns
in one sample against 1 ns), the CI run time (about 155 minutes summed against 150), and the three missed stretch
rows.

## Blocks

| block | source | layout | contents |
|---|---|---|---|
| bias | xschem/bias.sch | | constant-gm beta multiplier (res_high_po), start-up disabled by pd, power-down switches |
| preamp | xschem/preamp.sch | layout/preamp.tcl | preamp_ota (native nfet_03v3_nvt pair into a folded cascode with lightly degenerated fold sources, PMOS second stage, Miller capacitors with nulling resistor, 1.2 pF MIM from out to vss, tail and sink on a filtered local bias diode fed from pbias) and preamp_feedback (Rf, Rg as 2 x 2 series units of one res_high_po_1p41 unit, interleaved), with the feedback tap fb and the inverting input inn as separate pins that the top level joins |
| cds | xschem/cds.sch | layout/cds.tcl | clamp and sample pairs (LVT transmission gates; Cc of eight and Ch of two 0.5 pF MIM units in one common-centroid array with a ring of dummies), one starved phase driver each, and the open detector that closes the clamp again after ts |
| follower | xschem/follower.sch | | nfet_01v8_lvt source follower with its body on its source, 300 uA nfet_01v8 sink |
| sequencer | rtl/sequencer.sv | flow/ (OpenROAD, sky130hd) | the kit's clock-gate cell at the clk pin, release synchroniser and 5-bit counter that raise ready on the 32nd clk edge after pd falls (doc/note_sequencer.rst) |
| top level | spice/altcor.spice | | the four blocks and estimated routing loads |
| top level with the sequencer | spice/altcor_clocked.spice | | altcor and the routed sequencer as sky130_fd_sc_hd cells (build/netlist/sequencer.spice, written by rtl/gates_to_spice.py from the flow's routed netlist, clock tree included), used by the wakeup and supply testbenches only |
| model | altcor/model.py | | noise after CDS, dynamic range and CDS gain from the blocks' simulated parameters (altcor/model_bench.py runs them) |

The leaf schematics are drawn in xschem, with the reason for each size written beside the device.
The layouts are Magic Tcl scripts that place the kit's device generators and draw every wire;
doc/note_preamp_layout.rst and doc/note_cds_layout.rst describe their floorplans and matching, and
doc/preamp_layout.png and doc/cds_layout.png show them.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| in | input | sensor output: reset level 0.9 V to 1.1 V, signal up to 300 mV below it |
| vref | input | preamplifier reference, 0.90 V |
| vclamp | input | clamp level, 1.45 V from a decoupled source |
| phc, phs | input | clamp and sample phases, high closes the switch |
| pd | input | power-down, high turns every current off and clears the sequencer; must be held high until vdd is valid |
| clk | input | pixel clock, 5 MHz |
| ready | output | high from the 32nd rising clk edge after pd falls (the 33rd when pd falls inside the first flop's setup window), low at once when pd rises |
| out | output | CDS output, valid at 245 ns from the start of its pixel (45 ns into the next), drives the next stage (2 pF) |

The sequencer has no power-on reset, so pd must be held high until vdd is valid. The preamp's
feedback tap fb and inverting input inn are pins of the preamp cell only, joined inside the top
level, so that the stability testbenches can break the loop.

## Timing

One pixel lasts 200 ns. Times are from the start of the pixel.

| event | time (ns) |
|---|---|
| CCD reset pulse, with feedthrough on in | 0 to 10 |
| phc high, clamp instant tc at its falling edge | 20 to 90 |
| phs high, sample instant ts at its falling edge | 50 to 190 |
| CCD charge transfer, with feedthrough | 95 to 100 |
| out, sampled by the next stage | 245 (out moves after ts as the clamp closes again and the next reset passes) |

## Testbenches

Every testbench is a plain ngspice deck in `benches/` that instantiates the top level. The CCD
output stage (`benches/ccd_stage.spice`) has a 1 kohm source and 3 pF at the pin, a reset level
that changes from pixel to pixel, reset and charge-transfer feedthrough spikes and 2 ns edges. The
phases come through 50 ohm with 2 ns edges, vref and vclamp from decoupled sources, and the next
stage is 2 pF of MIM on out. The pixel patterns are in `tests/cases/`, written with their PWL
sources by `tests/cases/make_cases.py`. Figures that need a fit or a worst case over pixels are
computed by `altcor/measure.py`, which the decks run as their post script.

| testbench | what it runs | figures |
|---|---|---|
| channel | the 40-pixel pattern with the worst steps and seeded random levels | pixel_errors, cds_gain |
| linearity | 16 signal levels at 0.9 V and at 1.1 V reset | nonlinearity_pct |
| pedestal | 150 mV signal, reset held 0.95 V to 1.05 V and back (the same at 300 mV), then single pixels at 1.1 V and 0.9 V between 1.0 V pixels | pedestal_mv (held steps), pedestal_single_mv (single pixels), pedestal_full_scale_mv |
| offset | three dark pixels, 30 mismatch samples a corner | dark_out_mv |
| wakeup | the pattern with pd held low and with pd released at 1 us, with the sequencer and clk toggling | wake_us, ready_cycles, ready_us, out_error_at_ready_mv |
| supply | the pattern running, then power-down with in at 1.1 V and clk and the phases toggling in a second transient with tighter time-step control, with the sequencer | active_ma, pd_ua |
| stability | loop gain with cds in the clamp and in the sample state | phase_margin_deg |
| startup | 10 us and 100 ns supply ramps and a pd release, from the zero-current state | start_us |
| preamp | the preamp fed by the bias cell from the CCD stage, loaded by cds and the follower: .ac, a 1.0 V step, headroom from node voltages at in = 0.6 V and 1.1 V, and .noise | preamp_f0_mhz, settle_ns, slew_v_per_us, pair_margin_v, tail_margin_v, fold_margin_v, noise_100k_nv, noise_1m_nv, noise_10m_nv |
| cds | the pairs with pre from the preamp, phases toggling, and their switches held closed for resistance | r_clamp_ohm, gate edges, gap_ns, reclose_ns, inject_mv, cds_ua, cds_pd_ua |
| bias, follower | each block on its own, fed by the bias cell | unit_ua, start_ns; follower_inl_mv, follower_gain |
| model | .ac and .noise to 10 GHz of the extracted preamp fed by the bias cell with cds in the sample state and the follower on hold (G, f0, k, Cx and the density at pre), a DC sweep of the follower alone (its gain and the dark output), and the whole channel on a sampled input for the transistors' CDS gain; then altcor/model.py | noise_uv, tail_pct, tail_slope, noise_hold_uv, share_above_3f0_pct, ktc_uv, frame_noise_uv, dr_db, gain_error_pct, f0_mhz and the parameters |
| logic | the sequencer's self-checking testbench and its reset test in Icarus (tests/logic/) | failures, unknown_outputs |
| flow | the kit's stock OpenROAD flow on the sequencer (flow/run.sh), read by altcor/flow_report.py | route_violations, setup_slack_ns, hold_slack_ns |
| cds_transfer (records/records.toml) | five channels with a sine at 0.7 MHz to 8.9 MHz on the reset level, outside CI | CDS transfer on transistors |
| preamp_loop (signoff/preamp.toml) | the drawn preamp's loop broken at fb, loaded by cds in the clamp and the sample state | phase_margin_deg |
| cds_pedestal (signoff/cds.toml) | the drawn cds with pre from the preamp, a 200 mV reset step at pre at a 300 mV signal | pedestal_mv |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, as well as
xschem, ngspice, Magic, netgen, KLayout and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last
line is SIGNOFF PASS is signed off. Until then, every row and every part of the specification that
is not met or not built is listed, with its reason, in `signoff/pending`, and a run ends SIGNOFF
OPEN.

| configuration | kind | what it judges |
|---|---|---|
| signoff/altcor.toml | models | the channel: every row of the specification and the project's block rows, on the extracted preamp and cds; it includes signoff/altcor.limits.toml, an equal copy of the locked limits |
| signoff/preamp.toml | analog | the drawn preamp: DRC, LVS, extraction and the locked stability row; includes signoff/preamp.limits.toml |
| signoff/cds.toml | analog | the drawn cds: DRC, LVS, extraction, the locked pedestal row and the planted layout fault; includes signoff/cds.limits.toml |

| command | what it does |
|---|---|
| `make` | netlists the schematics, draws the layouts and runs the 40-pixel channel at tt, printing its figures |
| `make layout` | runs layout/preamp.tcl and layout/cds.tcl in Magic and writes build/layout/*.gds |
| `make figures` | renders doc/preamp_layout.png and doc/cds_layout.png from the GDS (doc/render_layout.py, KLayout) |
| `make test` | the CI checks: netlists, layouts, `signoff run` on every configuration in `signoff/`, then the pytest tests |
| `make crossings`, `make mismatch` | the runs outside CI recorded in doc/crossings.rst and doc/mismatch.rst |
| `make records`, `make plots` | the model at three corners and the CDS transfer, transfer curves and wake-up on transistors at tt, outside CI, written to doc/records/ by altcor/records.py; then the datasheet's plots (doc/plots.py, matplotlib) |
| `make flow` | the sequencer's OpenROAD flow on its own, into build/flow, whose routed netlist the wakeup and supply testbenches simulate |
| `make resistance` | Magic's resistance extraction of the drawn preamp, solved at its tt and ff_hot operating points, outside CI: the drop from each supply port to every current source's source and the straps' current density (layout/resistance.py, doc/note_preamp_resistance.rst) |

`.ci/run` installs what these use (make, patch, rsync, numpy, pytest, matplotlib) and then runs
`make test`. Icarus, Yosys and OpenROAD with its flow scripts (`$FLOW_HOME`, default
/opt/orfs/flow) come with the machine, like the tools above.
A whole `.ci/run` in a fresh clone (git clone, ../shared beside it, an empty HOME and an environment
holding only PATH, Python packages already installed) took 1531 s (25.5 minutes) on an idle 8-core
machine on commit 673ad80 and ended SIGNOFF PASS for all three configurations, against the 30
minutes that CI allows there; the tables above come from the run on commit 6040f02, whose circuits
and testbenches are the same. The runs of `signoff run` in it, each simulation from its deck's
writing to its log's last line summed over every testbench, sample, corner and planted fault,
came to 151.4 minutes, and with the flow runs and the DRC, LVS and extraction to about 155 minutes,
over the 150 minutes that let a 2-core machine finish within its 120-minute limit. That machine ran
the unchanged testbenches about 1.2 times slower than the run on commit e94511a, which summed to
about 128 minutes. The longest are wakeup (three runs, 33.5 minutes), offset (90 samples, 24.1
minutes), cds (33 runs, 19.3 minutes) and preamp (123 runs, 13.3 minutes). This stays in
signoff/pending as ci_time. doc/note_ci_time.rst gives how the benches were shortened and the
figures that show their rows unchanged.

## Planted faults

Each patch starts by saying that it is a deliberate test bug. signoff applies it to a copy of the
project, rebuilds, and expects the named check or row to fail.

| fault | patch | build | must fail |
|---|---|---|---|
| the bias loses its start-up circuit | tests/faults/no_startup.patch | `make -B build/netlist/bias.spice` | row startup (signoff/altcor.toml) |
| one Cc unit of the cds array wired to hold in place of x | tests/faults/cds_cc_unit_on_hold.patch | `make layout` | LVS (signoff/cds.toml) |
| one Miller unit of the preamp drawn with both plates on z, so it is not connected | tests/faults/miller_unit_open.patch | `make -B build/layout/preamp.gds` | row model_f0 (signoff/altcor.toml): the model's f0 more than doubles, while C6 at out keeps the noise after CDS under its limit |
| the sequencer's ready loaded one count early, so ready rises on edge 31 | tests/faults/ready_count_one_short.patch | none (the logic testbench reads the RTL) | row logic_bench (signoff/altcor.toml) |
