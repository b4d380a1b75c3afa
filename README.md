# ALTCOR

ALTCOR is a correlated double-sampling read-out channel for a CCD or floating-diffusion image
sensor, built as a SKY130 hard macro. It takes the sensor output directly, amplifies it by 2,
subtracts the reset level from the signal level on a clamp capacitor, holds the difference and
buffers it for the next stage. It runs at 5 MS/s on 1.71 V to 1.89 V from -20 C to 85 C and has a
power-down pin.

```
            vref               vclamp      phc    phs            pd
             |                   |          |      |             |
 in ──► [ preamp  G=2 ]──pre──|| Cc ──x──┬─[TG clamp]     [ bias: beta multiplier,
 (CCD     two-stage Miller     4 pF      └─[TG sample]──hold──[ follower ]──► out
  stage)  Rf = Rg = 2.5 kohm                      |     Ch 1 pF            (2 pF next stage)
                                                 vss
        nbias, pbias from the bias to every block; pd turns every current off
```

The subtraction is a correlated clamp and sample. The clamp capacitor Cc is clamped to vclamp at
the reset level and then, through the sample switch, carries the signal level onto the hold
capacitor Ch. The held value is vclamp + k (pre(ts) - pre(tc)) with k = Cc / (Cc + Ch + Cx), about
0.79, so the CDS gain from the input to out is about 2 x 0.79 x 0.98 = 1.52 by hand; the channel
testbench at tt measured 1.519 (`signoff sim signoff/altcor.toml channel --corner tt`,
schematic). The sample phase starts while the clamp is still closed, so hold is reset to the clamp
level in every pixel and keeps no memory of the previous one. Once the sample switch is open, the
clamp closes again until the next clamp instant, so x never follows the next reset step above vdd
(see doc/note_hold_leakage.rst). The preamplifier's closed-loop bandwidth is set by settling at the
slow corner and kept no higher, because the white noise after CDS grows with it.

## Results

Every figure below comes from the schematic (leaf cells netlisted from xschem, with junction
areas and estimated wire loads, no layout extracted yet), from the run `signoff run
signoff/altcor.toml` on the circuits and benches of commit d697777 (its table in
build/signoff/altcor/spec/). Each row shows the worst over its bench's cases at that corner;
dark_offset is the sigma of 30 seeded mismatch samples.

| row | what | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| function_tt | pixels of the 40-pixel pattern more than 2 mV off the best-fit line | at most 0 | 0 | | | |
| function | the same at every corner | at most 0 | 0 | 0 | 0 | |
| nonlinearity | deviation from a best-fit line, of output full scale | at most 0.2 | 0.117 | 0.119 | 0.115 | % |
| pedestal | output change for a 100 mV reset step, the larger direction | at most 1 | 0.311 | 0.327 | 0.512 | mV |
| dark_offset | sigma of the untrimmed dark output | at most 6.666 | 1.73 | 1.83 | 1.65 | mV |
| wakeup | output within 1 mV of a run without power-down | at most 5 | 0.645 | 0.645 | 0.445 | us |
| active_current | supply current running the pattern | at most 2.2 | 1.35 | | | mA |
| pd_current | supply current in power-down | at most 2 | | | 0.0453 | uA |
| stability | preamplifier loop phase margin, clamp or sample state | at least 60 | 83.4 | 84.1 | 83.5 | deg |
| startup | bias start after supply ramps and pd release | at most 5 | 0.311 | 0.423 | 0.227 | us |
| preamp_bandwidth | closed-loop f0 | at least 30 | 39.6 | 38.9 | 39.1 | MHz |
| preamp_settling | 1.0 V step to 0.3 mV | at most 70 | 54.1 | 46.3 | 44.8 | ns |
| preamp_slew | slew rate at pre | at least 50 | 67.1 | 59.6 | 74.8 | V/us |
| preamp_pair_headroom | input pair Vds - Vdsat at in = 0.6 V and 1.1 V | at least 0 | 0.157 | 0.192 | 0.090 | V |
| preamp_tail_headroom | tail Vds - Vdsat at in = 0.6 V and 1.1 V | at least 0 | 0.458 | 0.392 | 0.540 | V |
| clamp_path | clamp switch resistance | at most 490 | 226 | 241 | 217 | ohm |
| clamp_after_sample | gap from sample switch open to clamp closing | at least 1 | 4.37 | 5.72 | 3.38 | ns |
| bias_unit | one bias unit | 5 to 20 | 9.85 | 6.94 | 14.9 | uA |
| follower_linearity | follower deviation from a straight line | at most 0.225 | 0.079 | 0.088 | 0.075 | mV |

Not measured yet, and listed in `signoff/pending`: noise after CDS and the model's gain (the model
is not built), the stretch rows on noise and dynamic range (model), and the sequencer's bench, reset
test and flow rows (the sequencer is not built). No block is drawn yet, so no figure comes from an
extracted layout.

## Blocks

| block | source | contents |
|---|---|---|
| bias | xschem/bias.sch | constant-gm beta multiplier (res_high_po), start-up disabled by pd, power-down switches |
| preamp | xschem/preamp.sch | preamp_ota (native nfet_03v3_nvt pair into a folded cascode, PMOS second stage, Miller capacitor with nulling resistor) and preamp_feedback (Rf, Rg), with the feedback tap fb and the inverting input inn as separate pins joined at the top level |
| cds | xschem/cds.sch | clamp and sample pairs (LVT transmission gates, Cc of eight and Ch of two 0.5 pF MIM units), one phase driver each; the clamp closes again a few ns after the sample switch opens |
| follower | xschem/follower.sch | nfet_01v8_lvt source follower with its body on its source, 300 uA nfet_01v8 sink |
| top level | spice/altcor.spice | the four blocks and estimated routing loads |

The leaf schematics are drawn in xschem, with the reason for each size written beside the device.
Until a block is drawn, its schematic carries estimated wire loads.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.71 V to 1.89 V |
| in | input | sensor output: reset level 0.9 V to 1.1 V, signal up to 300 mV below it |
| vref | input | preamplifier reference, 0.90 V |
| vclamp | input | clamp level, 1.45 V from a decoupled source |
| phc, phs | input | clamp and sample phases, high closes the switch |
| pd | input | power-down, high turns every current off |
| out | output | CDS output, valid while phs is low, drives the next stage (2 pF) |

The sequencer (clk in, ready out) is not built yet.

## Timing

One pixel lasts 200 ns. Times are from the start of the pixel.

| event | time (ns) |
|---|---|
| CCD reset pulse, with feedthrough on in | 0 to 10 |
| phc high, clamp instant tc at its falling edge | 20 to 90 |
| phs high, sample instant ts at its falling edge | 50 to 190 |
| CCD charge transfer, with feedthrough | 95 to 100 |
| out valid for the next stage, which samples it at 245 | 190 to 250 |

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
| pedestal | 150 mV signal, reset 0.95 V to 1.05 V and back | pedestal_mv |
| offset | three dark pixels, 30 mismatch samples a corner | dark_out_mv |
| wakeup | the pattern with pd held low and with pd released at 1 us | wake_us |
| supply | the pattern running, and power-down with in at 1.1 V and the phases toggling | active_ma, pd_ua |
| stability | loop gain with cds in the clamp and in the sample state | phase_margin_deg |
| startup | 10 us and 100 ns supply ramps and a pd release, from the zero-current state | start_us |
| preamp, cds, bias, follower | each block on its own | f0, settling, headroom, switch resistance, bias current, follower transfer |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, as well as
xschem, ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff/altcor.toml` holds the project's
configuration. It includes `signoff/altcor.limits.toml`, an equal copy of the locked limits. Only
a run whose last line is SIGNOFF PASS is signed off. Until then, every row and every part of the
specification that is not met or not built is listed, with its reason, in `signoff/pending`, and a
run ends SIGNOFF OPEN.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make` | netlists the schematics and runs the 40-pixel channel at tt, printing its figures |
| `make test` | the CI checks: netlists, `signoff run` on every configuration in `signoff/`, then the pytest tests |

`.ci/run` installs what these use (make, patch, rsync, numpy, pytest) and then runs `make test`.
A whole `.ci/run` in a fresh clone, with an empty HOME and the Python packages already installed,
took 771 s (about 13 minutes) on an 8-core machine: netlisting a few seconds, `signoff run` about
12.5 minutes (the planted fault 83 s of it), pytest under a second.

## Planted faults

| fault | patch | must fail |
|---|---|---|
| the bias loses its start-up circuit | tests/faults/no_startup.patch | row startup |
