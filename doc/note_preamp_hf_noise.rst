Preamp noise above the loop's bandwidth
=======================================

Most of the converged noise after CDS came from above 3·f0, where the loop no longer holds the
output noise at pre down. There the output node looks into the second stage through the Miller
capacitors, and the noise currents of the sink M19, the second stage M18, the nulling resistor R6
and the first stage's output devices meet only the small capacitance at pre. We now load out with
C6, a MIM unit of 24.5 x 24.5 um (about 1.2 pF) with its bottom plate on vss, and lengthen R6 from
1 um to 1.3 um so that f0 at ff_hot stays inside its window. On the annotated schematic noise_uv
falls from 240.3 / 216.7 / 270.1 uV to 178.3 / 156.4 / 207.1 uV at tt / ss_cold / ff_hot, against
a limit of 250 uV, and the share above 3·f0 from 82 % to 85 % down to 61 % to 65 %. These figures
include the cost of the fold sources' smaller degeneration (note on the fold sources at ss_cold).

How the attempts were judged
----------------------------

Every attempt was judged on the preamp schematic with node capacitances from the extraction of the
cell drawn before C6 (`signoff extract signoff/preamp.toml preamp --to DIR`). The study deck
benches/preamp_hf_noise.spice is the model's noise deck with those loads added. ngspice runs it at
each corner with the header and cells of that corner's model run, in which the schematic's preamp
replaces the drawn one, as altcor.model_bench.compose_deck does for the model's own decks. The
model's Channel then reads its response and density files, with Cc, Ch and the temperature of the
same corner's model run, and gives noise_uv, f0 and the tail. The same loads on both copies of the
preamp in the stability testbench's deck give the phase margins. The annotation stays out of the
product schematic.

First the annotated schematic was held against the drawn cell, same sizes. The extracted figures are
from `signoff sim signoff/altcor.toml model --corner C` on commit 3e3220a, and the phase margins of
both from the stability deck, clamp state, which is the lower one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - noise_uv, extracted / annotated (uV)
     - 237.3 / 240.3
     - 213.5 / 216.7
     - 267.4 / 270.1
   * - f0, extracted / annotated (MHz)
     - 37.56 / 36.18
     - 30.89 / 29.83
     - 46.29 / 44.50
   * - phase margin, extracted / annotated (deg)
     - 78.6 / 79.7
     - 78.6 / 79.8
     - 78.7 / 79.8

noise_uv agrees within 1.5 % and f0 within 3.9 %, both inside 5 %. With the loads at
inp, o1, z and pre alone, f0 read 34.65 MHz at tt, 7.7 % low. Capacitance at the fold and mirror
nodes raises f0 in the drawn cell, so f1, f2, d2, s1 and s2 are annotated as well. The schematic
with no loads reads 308.5 uV and 35.98 MHz at tt, and the model's own testbench on it
(`--schematic`) stops with a tail of 23 % of the variance. The annotated schematic reads f0 about
3.4 % to 3.9 % below the drawn cell, so 46.2 MHz annotated was taken as the upper bound at
ff_hot.

Levers
------

Each lever alone on the design before, annotated schematic. Phase margin is at tt in the clamp
state, the lower of the two states.

.. list-table::
   :header-rows: 1

   * - lever
     - noise_uv, tt / ss_cold / ff_hot (uV)
     - f0, tt / ss_cold / ff_hot (MHz)
     - phase margin (deg)
   * - none
     - 240.3 / 216.7 / 270.1
     - 36.2 / 29.8 / 44.5
     - 79.7
   * - 0.5 pF at out
     - 184.2 / 161.6 / 212.7
     - 37.2 / 30.7 / 45.7
     - not run
   * - 1.0 pF at out
     - 163.2 / 142.2 / 189.7
     - 38.3 / 31.6 / 47.0
     - 77.3
   * - 1.5 pF at out
     - 152.0 / 132.0 / 177.0
     - 39.5 / 32.5 / 48.4
     - not run
   * - 2.0 pF at out
     - 144.7 / 125.6 / 168.8
     - 40.7 / 33.5 / 49.9
     - not run
   * - 0.6 pF at out, R6 L 0.5 um
     - 163.6 / 143.0 / 189.2
     - 40.7 / 33.5 / 50.0
     - 72.6
   * - 0.6 pF at out, R6 L 1 um
     - 178.8 / 156.5 / 206.8
     - 37.4 / 30.9 / 46.0
     - 78.3
   * - 0.6 pF at out, R6 L 2 um
     - 214.3 / 187.8 / 247.5
     - 33.9 / 28.0 / 41.6
     - 88.1
   * - 1.0 pF at out, R6 L 0.5 um
     - 150.2 / 130.7 / 174.6
     - 41.7 / 34.3 / 51.2
     - 71.7
   * - 1.0 pF at out, R6 L 2 um
     - 195.7 / 170.7 / 227.1
     - 34.7 / 28.7 / 42.6
     - 87.0
   * - second stage 1.5 times (M18 300 um, M19 120 um)
     - 263.4 / 237.2 / 296.1
     - 35.1 / 29.1 / 43.2
     - 84.7
   * - second stage twice (M18 400 um, M19 160 um)
     - 276.3 / 248.6 / 310.4
     - 34.6 / 28.7 / 42.5
     - 87.3
   * - sink overdrive, M19 L 1.5 um, W 120 um
     - 246.3 / 223.0 / 274.7
     - 35.8 / 29.5 / 44.1
     - 81.3
   * - sink degeneration, M19 W 100 um over 180 Ω
     - integral not converged
     - 
     - 

- **Capacitance at out** is the lever. The density at pre at 1 GHz falls from 6.71 nV/rtHz to
  2.43 nV/rtHz with 1 pF, and the shares of the devices at 300 MHz do not move, because every
  source there drives the same output impedance. f0 rises with it, by about 2.7 MHz for each pF
  at ff_hot, and the phase margin falls by about 2 degrees for the first pF.
- **R6** trades f0 against noise. A shorter R6 lowers the noise, raises f0 and lowers the phase
  margin, and a longer one the reverse, 10 % to 20 % of noise_uv for a tenth of f0.
- **A larger second stage** raises the noise. M18 and M19 carry more noise current into the same
  output impedance and add capacitance at o1.
- **Sink overdrive** is bounded by headroom. M19's Vdsat is 249 mV at ff_hot with out at 0.30 V,
  the bottom of the range, so its overdrive can hardly grow. L of 1.5 um at the same current
  raised the noise by 2.5 %.
- **Sink degeneration** of about 180 Ω left a tail beyond 10 GHz of 11.1 % of the variance at tt,
  above the model's 10 %, and eats the same headroom, so it was dropped.

Attempts
--------

The per-device summary gives the density at pre from the study deck's one-frequency runs and the
five largest shares of its power, at tt.

.. list-table::
   :header-rows: 1

   * - design
     - noise_uv (uV)
     - f0 (MHz)
     - at 300 MHz
     - at 1 GHz
   * - before
     - 240.3 / 216.7 / 270.1
     - 36.2 / 29.8 / 44.5
     - 6.99 nV/rtHz: M19 20 %, R6 20 %, M18 12 %, M14 11 %, M8 10 %
     - 6.71 nV/rtHz: M19 37 %, M18 22 %, R6 12 %, M12 10 %, M14 7 %
   * - attempt 1: 1.0 pF at out
     - 163.2 / 142.2 / 189.7
     - 38.3 / 31.6 / 47.0
     - 6.79 nV/rtHz: M19 20 %, R6 20 %, M18 12 %, M14 11 %, M8 10 %
     - 2.43 nV/rtHz: M19 37 %, M18 22 %, R6 12 %, M12 10 %, M14 7 %
   * - attempt 2: 1.2 pF at out, R6 L 1.3 um, R1 and R2 W 8 um with R3 and M6 rescaled, M10 L
       2.3 um
     - 176.9 / 155.0 / 205.4
     - 37.1 / 31.1 / 45.2
     - 8.36 nV/rtHz: R6 16 %, M19 16 %, M14 10 %, M18 9 %, M8 8 %
     - 2.17 nV/rtHz: M19 35 %, M18 21 %, M12 11 %, R6 10 %, M14 8 %
   * - attempt 3 (kept): as 2, R1 and R2 W 12 um, M10 L 2.4 um
     - 178.3 / 156.4 / 207.1
     - 37.1 / 31.0 / 45.0
     - 8.40 nV/rtHz: R6 16 %, M19 15 %, M14 10 %, M4 9 %, M18 9 %
     - 2.17 nV/rtHz: M19 35 %, M18 21 %, M12 11 %, R6 10 %, M14 8 %

Attempt 1 put f0 at 47.0 MHz at ff_hot on the annotated schematic, about 48.8 MHz on a drawn cell,
above the window. Attempt 2 left the worst of 30 samples of the fold margin at ss_cold at
0.021 V, on its row's 0.02 V, and attempt 3 raised it to 0.039 V (note on the fold sources at
ss_cold). Attempt 3 is committed as 40152a1.

A larger C6 gains little beyond it. With R6 lengthened to 1.45 um and 1.55 um to hold f0, 1.6 pF
gives 174.6 / 152.9 / 203.0 uV and 2.0 pF 171.1 / 149.6 / 199.3 uV, at 45.3 MHz and 45.9 MHz at
ff_hot, for 33 % and 67 % more area. Attempt 3's summaries at the other corners:

.. list-table::
   :header-rows: 1

   * - corner
     - at 300 MHz
     - at 1 GHz
   * - ss_cold
     - 7.50 nV/rtHz: M19 17 %, R6 17 %, M18 10 %, M14 9 %, M4 8 %
     - 1.64 nV/rtHz: M19 39 %, M18 22 %, M12 11 %, R6 10 %, M8 6 %
   * - ff_hot
     - 9.47 nV/rtHz: R6 15 %, M19 13 %, M14 12 %, M4 10 %, M8 8 %
     - 2.99 nV/rtHz: M19 31 %, M18 19 %, M14 11 %, R6 11 %, M12 10 %

In attempts 2 and 3 the density at 300 MHz is higher than before, where the longer R6 and the fold
sources' smaller degeneration add to it, while at 1 GHz it is a third of what it was.
noise_hold_uv, through the sample network, rises from 99.5 / 83.0 / 118.9 uV to 110.3 / 90.5 /
133.9 uV. Its cause was not traced.

Kept design
-----------

Annotated schematic, from the study deck as above:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - noise_uv (uV)
     - 178.3
     - 156.4
     - 207.1
   * - tail beyond 10 GHz (% of the variance)
     - 0.45
     - 0.38
     - 0.53
   * - f0 (MHz)
     - 37.07
     - 30.96
     - 44.98
   * - phase margin, clamp / sample (deg)
     - 83.0 / 91.4
     - 84.3 / 93.3
     - 82.5 / 90.1

The other rows on the schematic with no loads, on commit 99aed1b, from `signoff sim
signoff/altcor.toml BENCH --schematic --corner C` (with `--samples 30` for the preamp):

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ff_hot
   * - model noise_uv (uV)
     - at most 250
     - 190.8
     - 171.0
     - 230.3
   * - model f0 (MHz)
     - 30 to 48
     - 36.6
     - 30.1
     - 44.1
   * - testbench f0, 30 samples (MHz)
     - at least 30
     - 39.9 to 43.3
     - 33.6 to 36.5
     - 48.3 to 51.8
   * - slew rate, 30 samples (V/us)
     - at least 50
     - 78.1 to 82.9
     - 58.7 to 64.4
     - 83.1 to 88.6
   * - settling (ns)
     - at most 70
     - 44.8
     - 54.3
     - 38.9
   * - pair margin (V)
     - at least 0
     - 0.258
     - 0.304
     - 0.189
   * - tail margin (V)
     - at least 0
     - 0.347
     - 0.291
     - 0.397
   * - phase margin (deg)
     - at least 60
     - 87.3
     - 88.5
     - 86.8
   * - pedestal (mV)
     - at most 1
     - 0.334
     - 0.394
     - 0.258
   * - nonlinearity (%)
     - at most 0.2
     - 0.101
     - 0.142
     - 0.067
   * - worst pixel (mV)
     - at most 0.9
     - 0.401
     - 0.455
     - 0.341
   * - pixel errors
     - 0
     - 0
     - 0
     - 0
   * - active current (mA)
     - at most 2.2 at tt
     - 1.663
     - 1.211
     - 2.476
   * - dark offset, sigma of 30 samples (mV)
     - at most 6.666
     - not run
     - 1.046
     - 0.915
   * - power-down current (uA)
     - at most 2 at ff_hot
     - 0.035
     - 0.030
     - 0.111

At ff, 85 C and 1.71 V (`--corner ff_hot`, which runs the low-supply rows) the settling over 30
samples is 42.6 ns to 49.4 ns against 70 ns, the pedestal 0.619 mV against 1 mV (0.439 mV before)
and the nonlinearity 0.071 %. The preamp draws 1.32 mA at tt in the preamp testbench, as before,
since C6 carries no DC current. The schematic with no loads reads noise_uv 7 % to 11 % above the
annotated one, because neither its preamp nor its cds carries the drawn cells' wiring.

On the annotated schematic the rising step settles about 4 ns later than before (46.0 / 55.9 /
40.1 ns against 42.2 / 51.4 / 36.8 ns), and the falling step at ss_cold in 73.2 ns against 59.5 ns.
The likely cause is that M19, a sink of fixed current, now discharges C6 along with the load. This
was not traced node by node, and no row reads the falling step.

The active current at ff_hot was 2.48 mA before as well, and its stretch row stays missed. The
falling 1.0 V step of the preamp testbench does not occur in operation: within a pixel pre falls
by at most 0.6 V, from the reset level to the signal, and the channel's worst-pixel and pedestal
rows hold with the real steps.

On the drawn cell
-----------------

The cell redrawn from these sizes (note on the preamp layout), extracted, from `signoff sim
records/records.toml model --corner C` in `make records`, and the preamp testbench from `make
mismatch` (nominal, then the range over 30 mismatch samples), on the commit that recorded them in
this note:

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - tt
     - ss_cold
     - ff_hot
   * - model noise_uv (uV)
     - at most 250
     - 175.3
     - 153.6
     - 203.7
   * - tail beyond 10 GHz (% of the variance)
     - at most 10
     - 0.38
     - 0.32
     - 0.45
   * - noise_hold_uv (uV)
     -
     - 111.0
     - 91.1
     - 135.0
   * - share above 3·f0 (%)
     -
     - 58
     - 60
     - 57
   * - model f0 (MHz)
     - 30 to 48
     - 39.26
     - 32.60
     - 47.75
   * - testbench f0 (MHz)
     - at least 30
     - 46.3 (44.2 to 48.4)
     - 38.9 (36.8 to 40.9)
     - 55.4 (53.2 to 57.0)
   * - slew rate (V/us)
     - at least 50
     - 82.1 (79.8 to 83.2)
     - 59.1 (55.7 to 61.0)
     - 89.6 (86.2 to 93.4)
   * - rising step settling (ns)
     - at most 70
     - 46.4 (43.9 to 47.9)
     - 56.6 (52.7 to 59.5)
     - 40.4 (38.2 to 42.5)

The drawn cell reads noise_uv 1.7 % to 1.8 % below the annotated schematic, within the 5 % of
R36 in the design review. Its f0 at ff_hot is 0.25 MHz under the window's 48 MHz, which bounds the
noise budget and not a function; the noise row itself keeps 46 uV below its limit there. The aim
of 200 uV is missed at ff_hot by 3.7 uV, and the stretch row's 100 uV at every corner. Every
channel row on this cell is in the README's table, from the fresh-clone run.
