# ALTCOR datasheet

ALTCOR is a correlated double-sampling read-out channel for a CCD or floating-diffusion image
sensor, a SKY130 hard macro. It takes the sensor output directly, amplifies it by 2, subtracts the
reset level from the signal level on a clamp capacitor, holds the difference and buffers it for the
next stage. It runs at 5 MS/s on 1.71 V to 1.89 V from -20 C to 85 C. A power-down pin turns every
current off, and a small sequencer raises ready 32 pixel clocks after power-down is released. Its
main figure is the input-referred noise after CDS, 206 uV rms at typical (model estimate, see
Noise).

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
non-inverting gain of 2 with res_high_po feedback. The clamp and sample pairs are LVT transmission
gates driven by starved phase drivers. The clamp capacitor Cc (eight 0.5 pF MIM units) is clamped
to vclamp at the reset level, and the sample switch then carries the signal level onto Ch (two
units). The held value is vclamp + k (pre(ts) - pre(tc)), with k = Cc / (Cc + Ch + Cx) of about
0.76. The follower is an nfet_01v8_lvt with its body on its source. A constant-gm beta multiplier
biases every block, and its start-up circuit is disabled by pd. The sequencer is synthesised
SystemVerilog on sky130_fd_sc_hd cells.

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
| out | output | about 0.45 V (full scale) to 0.98 V (dark) | CDS output, valid while phs is low, for a next stage of 2 pF |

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
| out valid for the next stage, which samples it at 245 ns | 190 ns to 250 ns |
| ready after pd falls | 32 rising clk edges (33 in the setup window) |
| out within 1 mV of a channel never powered down, after pd falls | see wakeup in the table |

ELECTRICAL

## Noise

Every noise figure here is an estimate from ngspice's .noise, which treats the switches as
continuous and misses the sampled kT/C, and whose devices are silent in a transient. The model
(altcor/model.py) adds the sampled kT/C by hand. It takes the preamp's input-referred density S(f)
at the amplifier's own input pin, from .noise of the extracted preamp fed by the bias cell with
the cds in the sample state, and its closed-loop f0 from .ac. The per-pixel variance is

    S(f) · 4 sin²(πfΔt) / (1 + (f/f0)²), integrated to 1 GHz,  +  (kT/Cc + kT/Ch) / G²

with Δt = 100 ns, on a 10 kHz linear grid. The input-referred noise is its square root, and the
dynamic range is 20·log10(300 mV / noise). Beside that figure (noise_uv, which the specification's
row holds) the model prints two readings that do without the one-pole weight: noise_out_uv, from
the output density at pre with no extra pole, and noise_hold_uv, from the same density through
the sample network from pre to hold, which falls by 3 dB near 80 MHz. It also prints the share of
the variance above 3·f0.

| figure (model, extracted preamp and cds) | tt | ss_cold | ff_hot |
|---|---|---|---|
| noise after CDS, noise_uv (uV rms) | 205.7 | 199.2 | 216.7 |
| from the output density at pre, noise_out_uv (uV rms) | 184.8 | 171.3 | 200.0 |
| through the sample network to hold, noise_hold_uv (uV rms) | 99.1 | 82.5 | 118.6 |
| share of the variance above 3·f0 (%) | 78 | 83 | 72 |
| kT/C part, referred to the input (uV rms) | 36.0 | 31.1 | 41.9 |
| dynamic range (dB) | 63.3 | 63.6 | 62.8 |
| closed-loop f0 (MHz) | 37.6 | 30.9 | 46.3 |
| mean of a frame of 1024 x 1024 pixels (nV rms) | 201 | 194 | 211 |

From `make records` (model at each corner) on commit 23fe5c0. The same noise_uv and f0 came out
of the run named under Electrical characteristics.

Most of the variance lies above 3·f0, where the input-referred density of the two-stage amplifier
rises and the one-pole weight falls too slowly to describe the closed loop. noise_uv is therefore
the largest of the three readings, and noise_hold_uv, which rolls off with the sample network, is
the one closest to what the channel samples. It still treats the switch as continuous. The stretch
row's 100 uV would be met at tt and ss_cold by noise_hold_uv, but the row holds noise_uv, so it is
missed at every corner.

The mean over a frame of 1024 x 1024 pixels at 5 MS/s is the per-pixel figure over √N within 1 %.
The flicker that CDS leaves does not dominate it in this model, because the CDS weight falls as
f² below 1/(2πΔt) and removes the flicker at the low frequencies that a frame mean keeps.


PLOTS
