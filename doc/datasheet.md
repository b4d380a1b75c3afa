# ALTCOR datasheet

ALTCOR is a correlated double-sampling read-out channel for a CCD or floating-diffusion image
sensor, a SKY130 hard macro. It takes the sensor output directly, amplifies it by 2, subtracts the
reset level from the signal level on a clamp capacitor, holds the difference and buffers it for the
next stage. It runs at 5 MS/s on 1.71 V to 1.89 V from -20 C to 85 C. A power-down pin turns every
current off, and a small sequencer raises ready 32 pixel clocks after power-down is released. Its
main figure is the input-referred noise after CDS, 174 uV rms at typical and 201 uV rms at worst
(ff_hot), against 250 uV (model estimate on the extracted core, see Noise).

## Block diagram

```
            vref               vclamp      phc    phs                 pd        clk
             |                   |          |      |                  |          |
 in ──► [ preamp  G=2 ]──pre──|| Cc ──x──┬─[TG clamp]          [ bias: beta multiplier ]
 (CCD     two-stage Miller    4 pF      └─[TG sample]──hold──[ follower ]──► out
  stage)  folded cascode                             |   Ch 1 pF        (2 pF next stage)
                                                    vss
        nbias, pbias from the bias to every block; pd turns every current off
                                                               [ sequencer ]──► ready
```

The preamp is a native-pair folded cascode with a PMOS second stage and Miller compensation, in a
non-inverting gain of 2 with res_high_po feedback. Its tail and sink take their bias from a local
diode fed from pbias, so the kick of each reset edge stays off nbias, which the cds drivers and the
follower share. The clamp and sample pairs are LVT transmission
gates driven by starved phase drivers. The clamp capacitor Cc (eight 0.5 pF MIM units) is clamped
to vclamp at the reset level, and the sample switch then carries the signal level onto Ch (two
units). The held value is vclamp + k (pre(ts) - pre(tc)), with k = Cc / (Cc + Ch + Cx) of about
0.76. The follower is an nfet_01v8_lvt with its body on its source. A constant-gm beta multiplier
biases every block, and its start-up circuit is disabled by pd. The sequencer is
SystemVerilog, routed on sky130_fd_sc_hd cells by the kit's stock OpenROAD flow, with the kit's
clock-gate cell at the clk pin, so that in power-down clk reaches that cell alone.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| vdd | supply | 1.71 V to 1.89 V | supply |
| vss | supply | 0 V | ground |
| in | input | reset level 0.9 V to 1.1 V, signal down to 300 mV below it | sensor output, through the sensor's own output stage (1 kohm and 3 pF in the testbenches) |
| vref | input | 0.90 V | preamp reference, from a decoupled source |
| vclamp | input | 1.45 V | clamp level, from a decoupled source |
| phc | input | 0 V / vdd | clamp phase, high closes the clamp switch |
| phs | input | 0 V / vdd | sample phase, high closes the sample switch |
| pd | input | 0 V / vdd | power-down, high turns every current off and clears the sequencer at once. pd must be held high until vdd is valid, because the sequencer has no power-on reset |
| clk | input | 0 V / vdd, 5 MHz | pixel clock for the sequencer |
| ready | output | 0 V / vdd | high from the 32nd rising clk edge after pd falls (the 33rd when pd falls inside the first flop's setup window), low at once when pd rises |
| out | output | about 0.45 V (full scale) to 0.98 V (dark) | CDS output, valid at 245 ns from the start of its pixel (45 ns into the next), for a next stage of 2 pF |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.71 V to 1.89 V |
| temperature | -20 C to 85 C |
| pixel rate | 5 MS/s (200 ns a pixel) |
| input reset level | 0.9 V to 1.1 V |
| input signal | 0 V to 300 mV below the reset level |
| sensor output impedance | 1 kohm and 3 pF (as in the testbenches) |
| load on out | 2 pF |
| signed-off corners | tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low), and ff_hot at 1.71 V for the rows that name it |

## Timing

One pixel lasts 200 ns. Times are from the start of the pixel, and the phases and clk have 2 ns
edges.

| event | time |
|---|---|
| CCD reset pulse, with feedthrough on in | 0 ns to 10 ns |
| phc high, clamp instant tc at its falling edge | 20 ns to 90 ns |
| phs high, sample instant ts at its falling edge | 50 ns to 190 ns |
| Δt, from tc to ts | 100 ns |
| CCD charge transfer, with feedthrough | 95 ns to 100 ns |
| out, sampled by the next stage | 245 ns (out moves after ts as the clamp closes again and the next reset passes) |
| ready after pd falls | 32 rising clk edges (33 in the setup window) |
| out within 1 mV of a channel never powered down, after pd falls | 0.445 us to 0.645 us (row wakeup, at most 5 us) |

out is valid at one instant, 245 ns from the start of its pixel, and every figure of out in this
datasheet is taken there. After ts it moves by a few millivolts, first as the clamp closes again and
then as the next pixel's reset edge passes, by an amount that depends on that pixel's reset level. A
next stage that samples it earlier than 245 ns gets an error that varies from pixel to pixel.

## Electrical characteristics

Every row that the sign-off holds is listed, with its typical figure at tt and its least and
greatest figure over the corners (and mismatch samples, where the row has them). The limits are the
specification's, or the project's own for the block rows. Stretch rows are printed and gate
nothing. The source column says whether a figure comes from the model, from transistors with the
extracted preamp and cds, or from a schematic. The table is written by doc/datasheet_table.py from
signoff's values.csv and table.md of the run named below, which ended SIGNOFF PASS. The noise
row's margin to its 250 uV limit is in the Noise section.

Figures from `signoff run signoff/altcor.toml` in the fresh-clone .ci/run on commit 6040f02. A range is over mismatch samples or over the row's own cases.

| row | what | limit | typ (tt) | min | max | over | source | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | pixels of the 40-pixel pattern more than 2 mV off the best-fit line, or all 40 when the fitted CDS gain is outside 1.0 to 2.0 (transistors) | at most 0 | 0 | 0 | 0 | tt | transistors: extracted preamp and cds, schematic bias and follower | met |
| function | the same pattern at every corner (transistors) | at most 0 | 0 | 0 | 0 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| noise | input-referred noise after CDS, model estimate from the extracted core's .noise | at most 250 uV | 173.7 | 152.9 | 200.7 | tt, ss_cold, ff_hot | model, on the extracted preamp and cds | met |
| nonlinearity | of output full scale from a best-fit line over the 300 mV input range (transistors) | at most 0.2 % | 0.03157 | 0.03157 | 0.04871 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| pedestal | output change for a 100 mV reset-pedestal step at mid-scale signal (transistors) | at most 1 mV | 0.008392 | 0.006243 | 0.01404 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| dark_offset | sigma of the untrimmed dark output over mismatch; 3 sigma at most 20 mV (transistors) | at most 6.666 mV | 1.132 | 1.071 | 1.201 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| wakeup | output within 1 mV of a run without power-down, after power-down release (transistors) | at most 5 us | 0.445 | 0.445 | 0.645 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met |
| active_current | supply current while running the pixel pattern (transistors) | at most 2.2 mA | 1.673 | 1.673 | 1.673 | tt | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met |
| pd_current | supply current in power-down, with in at 1.1 V and clk and the phases toggling (transistors) | at most 2 uA |  | 0.1606 | 0.1606 | ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met |
| model_gain | model CDS gain against the transistors for a sampled input | at most 1 % | 0.5014 | 0.4748 | 0.5259 | tt, ss_cold, ff_hot | model, on the extracted preamp and cds | met |
| noise_stretch (stretch) | input-referred noise after CDS (model) | at most 100 uV | 173.7 | 152.9 | 200.7 | tt, ss_cold, ff_hot | model, on the extracted preamp and cds | missed (stretch) |
| dynamic_range_stretch (stretch) | 300 mV over the input-referred noise (model) | at least 69.5 dB | 64.74 | 63.49 | 65.85 | tt, ss_cold, ff_hot | model, on the extracted preamp and cds | missed (stretch) |
| stability | preamplifier loop, loaded by the clamp and sample pairs in either state (transistors) | at least 60 deg | 80.38 | 79.49 | 81.77 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| startup | time to 90 % of the final bias current after supply ramps and power-down release; a dead core gives no figure (transistors) | at most 5 us | 0.2723 | 0.1935 | 0.3976 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| logic_bench | self-checking sequencer bench, failed checks | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus | met |
| logic_reset | outputs unknown after reset | at most 0 | 0 | 0 | 0 | tt | RTL in Icarus | met |
| flow_route | violations after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 | 0 | 0 | tt | routed standard cells, OpenSTA | met |
| flow_setup | worst setup slack over the slow and fast corners, 5 % derate | at least 0 ns | 156.4 | 156.4 | 156.4 | tt | routed standard cells, OpenSTA | met |
| flow_hold | worst hold slack over the slow and fast corners, 5 % derate | at least 0 ns | 0.156 | 0.156 | 0.156 | tt | routed standard cells, OpenSTA | met |
| worst_pixel | worst pixel of the 40-pixel pattern off a plane fitted in signal and reset level, 0.2 % of the output full scale: 0.6 mV of nonlinearity and 0.3 mV of memory (extracted preamp and cds) | at most 0.9 mV | 0.1339 | 0.1339 | 0.1913 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| preamp_bandwidth | closed-loop f0 of the preamp, needed for settling on ss_cold (extracted preamp) | at least 30 MHz | 42.74 to 47.41 | 35.96 | 57.64 | tt, ss_cold, ff_hot | extracted preamp | met |
| preamp_settling | a 1.0 V step at pre settles to 0.3 mV before the clamp instant (extracted preamp) | at most 70 ns | 39.55 to 51 | 33.1 | 60.32 | tt, ss_cold, ff_hot | extracted preamp | met |
| preamp_slew | slew rate at pre (extracted preamp) | at least 50 V/us | 75.9 to 81.34 | 55.44 | 93.92 | tt, ss_cold, ff_hot | extracted preamp | met |
| preamp_pair_headroom | Vds - Vdsat of the input pair from node voltages, the smaller at in = 0.6 V and 1.1 V (extracted preamp) | at least 0 V | 0.2952 | 0.2952 | 0.3088 | tt, ss_cold, ff_hot | extracted preamp | met |
| preamp_tail_headroom | Vds - Vdsat of the input pair's tail from node voltages, the smaller at in = 0.6 V and 1.1 V (extracted preamp) | at least 0 V | 0.3563 | 0.2948 | 0.4187 | tt, ss_cold, ff_hot | extracted preamp | met |
| fold_margin | Vsd - Vdsat of the fold sources M4 and M5 from node voltages, the smaller at in = 0.6 V and 1.1 V, over mismatch (extracted preamp) | at least 0.02 V | 0.07509 to 0.09577 | 0.04793 | 0.1008 | tt, ss_cold, ff_hot | extracted preamp | met |
| clamp_path | clamp switch from x to vclamp at 1.30 V and 1.45 V; with the 10 ohm source the path stays below 500 ohm (extracted cds) | at most 490 ohm | 210.5 | 201.5 | 226.6 | tt, ss_cold, ff_hot | extracted cds | met |
| clamp_after_sample | the clamp closes again only after the sample switch is fully open, so hold is not pulled to vclamp (extracted cds) | at least 1 ns | 2.087 | 1.558 | 3.138 | tt, ss_cold, ff_hot | extracted cds | met |
| clamp_reclose | from ts to the clamp closed again, before the next reset edge 10 ns later lifts x through Cc (extracted cds) | at most 8 ns | 5.325 | 4.025 | 7.401 | tt, ss_cold, ff_hot | extracted cds | met |
| clamp_reclose_mismatch | from ts to the clamp closed again, over mismatch at ss_cold (extracted cds) | at most 8 ns |  | 7.083 | 7.823 | ss_cold | extracted cds | met |
| bias_unit | one 10 uA unit mirrored from nbias, within half to twice its design value (schematic) | 5 to 20 uA | 9.846 | 6.938 | 14.89 | tt, ss_cold, ff_hot | schematic | met |
| follower_linearity | follower deviation from a straight line over hold 0.98 V to 1.45 V, its 0.05 % share of the nonlinearity budget (schematic) | at most 0.225 mV | 0.07687 | 0.0533 | 0.1227 | tt, ss_cold, ff_hot | schematic | met |
| model_f0 | the model's closed-loop f0 of the preamp, with cds in the sample state: settling needs 30 MHz, the noise budget allows 48 MHz (extracted preamp) | 30 to 48 MHz | 38.02 | 31.7 | 47.1 | tt, ss_cold, ff_hot | model, on the extracted preamp and cds | met |
| pedestal_single_pixel | output change between a single pixel at a 1.1 V or 0.9 V reset and its 1.0 V neighbours, at mid-scale signal (extracted preamp and cds) | at most 1 mV | 0.04519 | 0.04519 | 0.06297 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower | met |
| active_current_corners (stretch) | supply current running the pixel pattern, every corner (extracted preamp and cds, routed sequencer as standard cells) | at most 2.2 mA | 1.673 | 1.219 | 2.488 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | missed (stretch) |
| pd_current_corners (stretch) | supply current in power-down with clk and the phases toggling, every corner (extracted preamp and cds, routed sequencer as standard cells) | at most 2 uA | 0.04214 | 0.04214 | 0.2226 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met (stretch) |
| ready_edge | rising clk edges from pd release to ready (routed sequencer, transistors) | 32 to 32 | 32 | 32 | 32 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met |
| ready_after_wake | worst sampled out from ready on, off the run without power-down (transistors) | at most 1 mV | 0.0001378 | 4.668e-05 | 0.000228 | tt, ss_cold, ff_hot | transistors: extracted preamp and cds, schematic bias and follower, routed sequencer as standard cells | met |
| preamp_pair_headroom_low_supply | Vds - Vdsat of the input pair at ff, 85 C and 1.71 V, in = 0.6 V and 1.1 V (extracted preamp) | at least 0 V |  | 0.1319 | 0.154 | ff_hot, vdd = 1.71 | extracted preamp | met |
| fold_margin_low_supply | Vsd - Vdsat of the fold sources at ff, 85 C and 1.71 V, in = 0.6 V and 1.1 V, over mismatch (extracted preamp) | at least 0.02 V |  | 0.07965 | 0.1024 | ff_hot, vdd = 1.71 | extracted preamp | met |
| preamp_settling_low_supply | a 1.0 V step at pre settles to 0.3 mV at ff, 85 C and 1.71 V, over mismatch (extracted preamp) | at most 70 ns |  | 34.41 | 43.1 | ff_hot, vdd = 1.71 | extracted preamp | met |
| nonlinearity_low_supply | nonlinearity at ff, 85 C and 1.71 V, of output full scale from a best-fit line (extracted preamp and cds) | at most 0.2 % |  | 0.04944 | 0.04944 | ff_hot, vdd = 1.71 | transistors: extracted preamp and cds, schematic bias and follower | met |
| pedestal_low_supply | output change for a 100 mV reset step at mid-scale signal at ff, 85 C and 1.71 V (extracted preamp and cds) | at most 1 mV |  | 0.04786 | 0.04786 | ff_hot, vdd = 1.71 | transistors: extracted preamp and cds, schematic bias and follower | met |
| pedestal_single_pixel_low_supply | output change between a single pixel at a 1.1 V or 0.9 V reset and its 1.0 V neighbours, at mid-scale signal, at ff, 85 C and 1.71 V (extracted preamp and cds) | at most 1 mV |  | 0.106 | 0.106 | ff_hot, vdd = 1.71 | transistors: extracted preamp and cds, schematic bias and follower | met |

The noise and dynamic-range rows are estimates from .noise (see Noise). The active current is
held to 2.2 mA at typical by the specification and printed at every corner by a stretch row. The
sequencer's flow rows come from the kit's stock OpenROAD flow on sky130hd, at its slow and fast
corners with a 5 % derate. The logic and flow rows have no process corner of their own, and
signoff files them under tt.

## Noise

Every noise figure here is an estimate from ngspice's .noise, which treats the switches as
continuous and misses the sampled kT/C, and whose devices are silent in a transient. The model
(altcor/model.py) adds the sampled kT/C by hand. It states the preamp as gain G with one pole at
f0, both from .ac of the extracted preamp fed by the bias cell with cds in the sample state and the
follower on hold. The output density at pre, S_pre(f), comes from .noise of the same circuit with
a noiseless source, and it is referred to the input through that same G/(1 + jf/f0). The
per-pixel variance is

    ∫ S_pre(f) · 4 sin²(πfΔt) / G² df  +  kT/(Cc + Ch + Cx) / (G·k)²  +  kT/Ch · (Cc + Cx)/(Cc + Ch + Cx) / (G·k)²

with Δt = 100 ns, on a 0.5 MHz or finer linear grid to the end of the sweep at 10 GHz. The tail
beyond 10 GHz is added from a power law fitted to the envelope 2·S_pre/G² over the last half
decade, and the testbench fails when that envelope falls slower than f^-1.5 or the tail is above
10 % of the variance. The first kT/C term is the clamp's at the clamp instant and the second the
sample switch's at the sample instant, both held at hold, so both are referred by G·k, where k and
Cx come from the AC division hold/pre in the sample state. The input-referred noise (noise_uv,
which the specification's row holds) is the square root, and the dynamic range is
20·log10(300 mV / noise). Beside it the model prints noise_hold_uv, the same density through the
simulated sample network from pre to hold, which falls by 3 dB near 80 MHz, and the share of the
variance above 3·f0.

| figure (model, extracted preamp and cds) | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise after CDS, noise_uv (uV rms), the figure that row noise holds | 173.7 | 152.9 | 200.7 |
| margin to the limit of 250 uV (uV) | 76.3 | 97.1 | 49.3 |
| tail beyond 10 GHz, tail_pct (% of the variance) | 0.37 | 0.31 | 0.45 |
| through the sample network to hold, noise_hold_uv (uV rms) | 112.0 | 92.0 | 135.2 |
| share of the variance above 3·f0 (%) | 58 | 60 | 56 |
| kT/C part, referred to the input by G·k (uV rms) | 42.0 | 36.1 | 49.2 |
| dynamic range (dB) | 64.7 | 65.9 | 63.5 |
| closed-loop f0 (MHz) | 38.0 | 31.7 | 47.1 |
| the cell signed off before the rework, this reading (uV rms) | 237.3 | 213.5 | 267.4 |
| the cell signed off before the rework, the earlier reading stopped at 1 GHz (uV rms) | 205.7 | 199.2 | 216.7 |

The first eight lines are from `signoff sim records/records.toml model --corner C` in the `make
records` run that wrote doc/records/, with the circuits and testbenches of commit d7deb9d, the
preamp with its regular-Vt cascode-bias diode and the local bias of its tail and sink; the CI run
gives the same noise_uv (electrical table). The last two are from `signoff sim signoff/altcor.toml
model` at each corner on commit 1ba7137, the preamp as signed off before its rework. The earlier
reading stopped the integral at 1 GHz, where the weighted density is still on a plateau, and
referred the density through the simulated response, which above 1 GHz is set by parasitic
feedthrough and not by the amplifier, so it read low. The rework loads the preamp's output with
1.2 pF of MIM (note on the preamp noise above the loop's bandwidth). f0 at ff_hot is 0.9 MHz under
the project's 48 MHz, the bound of the noise budget.

More than half of the variance lies above 3·f0, where the loop no longer holds down the output
noise at pre of the second stage, its sink, the nulling resistor, the mirror and the cascodes.
That part behaves like kT/C at pre and falls with the capacitance there. noise_hold_uv, which rolls off with
the sample network, is the reading closest to what the channel samples, but it still treats the
switch as continuous, and the row holds noise_uv.

On the schematics, with no wiring, the testbench reads 190.8 / 171.0 / 230.3 uV with a tail of
0.57 / 0.44 / 0.63 % and f0 of 36.6 / 30.1 / 44.1 MHz (`signoff sim signoff/altcor.toml model
--schematic` at the three corners, commit a3eb045's circuits). The drawn cells read lower because
their wiring adds capacitance at pre and at the fold and mirror nodes. Before the rework the
schematic's envelope fell as about f^-1.6 at 10 GHz with a tail of 23 % at tt, and the testbench
stopped there by its own rule.

The mean over a frame of 1024 x 1024 pixels at 5 MS/s is the per-pixel figure over √N within 1 %.
The flicker that CDS leaves does not dominate it in this model, because the CDS weight falls as
f² below 1/(2πΔt) and removes the flicker at the low frequencies that a frame mean keeps.


## Curves

The curves are drawn by doc/plots.py (matplotlib) from the records that `make records` writes to
doc/records/ with altcor/records.py, from runs with the circuits and testbenches of commit d7deb9d
(the preamp with its regular-Vt cascode-bias diode and the local bias of its tail and sink). The wake-up waveform is read from
the run folder and not committed.

![CDS transfer against frequency](plot_cds_transfer.png)

CDS transfer from a sine on the reset level to out, the model's |1 - exp(-j2πfΔt)| times the gain
and the closed-loop pole at each corner, with five points from the transistors at tt (extracted
preamp and cds, `signoff sim records/records.toml cds_transfer --corner tt`). The points fit the
model with an effective Δt of 98.35 ns, within 0.58 %. The transfer peaks at odd multiples of
5 MHz and is zero at DC and at multiples of 10 MHz. The output is sampled once a pixel, as the
channel's next stage reads it; a held output watched continuously would carry the hold's sinc as
well.

![Noise and dynamic range against Δt](plot_noise_delta_t.png)

Noise after CDS and dynamic range against Δt from 50 ns to 150 ns (model, one-pole reading and
through the sample network). Both readings are nearly flat, because most of the variance is
white noise far above 1/Δt, where 4 sin²(πfΔt) averages to 2 whatever Δt is.

![Output against input](plot_output_input.png)

Output against the signal below the reset level, at 0.9 V and 1.1 V reset (transistors, tt,
`signoff sim records/records.toml linearity --corner tt`).

![Wake-up](plot_wakeup.png)

Wake-up at tt (transistors with the sequencer, `signoff sim records/records.toml wakeup --corner
tt`, with the routed sequencer): pd falls at 1 us, out follows the channel that was never powered
down within 1 mV from 0.445 us after the release, and ready rises 32 clk edges (6.30 us) after it.

![Preamp layout](preamp_layout.png)

![CDS layout](cds_layout.png)

The drawn preamp (39130 um2, about 184 um x 213 um) and cds (19797 um2), rendered from the GDS by doc/render_layout.py.
