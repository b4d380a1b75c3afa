Preamp noise and the current it would take
==========================================

The noise budget asks the preamp for at most 6.5 nV/rtHz of white noise at its input, at most
30 uV of flicker after CDS, and f0 of at most 48 MHz at ff_hot, which together give 95 uV after CDS.
We reworked the preamp for slew and settling on the bias cell first (doc/note_preamp_slew.rst) and
kept what that rework allows for noise. The white-noise figure of the budget is not met, and the
reason is current.

Densities
---------

Input-referred densities from the preamp testbench (`signoff sim signoff/altcor.toml preamp
--corner C`, schematic, bias cell, noiseless 1 kohm source), as .noise estimates. The first cut's
figures at tt were 34 nV/rtHz at 100 kHz and 10 nV/rtHz at 10 MHz.

.. list-table::
   :header-rows: 1

   * - density (nV/rtHz)
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz
     - 35.2
     - 33.7
     - 35.7
   * - 1 MHz
     - 13.9
     - 13.1
     - 14.4
   * - 10 MHz
     - 9.45
     - 8.77
     - 10.05

At 10 MHz, Rf and Rg (1.25 kohm in parallel) give 4.55 nV/rtHz. The transistors give the rest,
about 8.3 nV/rtHz at tt, led by the input pair, the degenerated mirror and the fold sources, with the
pair's flicker still 10 % of the power at 10 MHz.

On the extracted preamp, from the same testbench in the run `signoff run signoff/altcor.toml` on
commit 3bfc066, the densities are 36.8 / 34.2 / 37.6 nV/rtHz at 100 kHz, 14.3 / 13.2 / 14.9 nV/rtHz
at 1 MHz and 9.51 / 8.76 / 10.04 nV/rtHz at 10 MHz (tt / ss_cold / ff_hot), within 5 % of the
schematic's.

Estimate after CDS
------------------

A hand estimate from these densities, not the model's integral: white noise e through the
closed-loop pole gives e²·πf0·(1 − exp(−2πf0Δt)), flicker with K = S(100 kHz)·100 kHz after CDS
gives about 2K(ln(2πf0Δt) + 0.58), and kT/Cc + kT/Ch over G² is 36 uV at tt and 42 uV at ff_hot.
This gives about 100 uV at ss_cold, 117 uV at tt and 136 uV at ff_hot, of which flicker is 28 uV
to 31 uV. The estimate leaves out the output noise above 3·f0, where the loop no longer holds it
down. The model's converged integral counts it, and read 237.3 / 213.5 / 267.4 uV at tt / ss_cold /
ff_hot on the cell drawn before C6 was added (`signoff sim signoff/altcor.toml model --corner C`,
extracted, commit 3e3220a), above the limit of 250 uV at ff_hot. The note on the preamp's noise
above the loop's bandwidth covers that part and its fix.

The trade
---------

For this folded-cascode Miller amplifier SR/f0 = 8π/(gm/Id), so the slew rate of 50 V/us at
ss_cold with f0 between 30 MHz and 48 MHz over the corners fixes the pair's gm/Id near 15 at
ss_cold. Its thermal noise then falls only as the current rises. To bring the transistors from
8.3 nV/rtHz to the 4.6 nV/rtHz that the budget leaves beside Rf and Rg, the pair's gm, and with it
the tail, the fold sources and the Miller capacitor, must grow about 3.2 times. The preamp would
draw about 4 mA at tt against an active-current limit of 2.2 mA for the whole macro, which now draws
about 1.6 mA. Lowering Rf and Rg to 1 kohm each leaves 5.8 nV/rtHz for the transistors, which still
needs about twice the preamp current, and the output stage must then sink 300 uA through the
feedback pair at pre = 0.3 V. We stop at the present 1.23 mA.

f0 spreads by 1.47 to 1 from ss_cold to ff_hot on the schematic, and mismatch adds about ±3 %. The
window of 30 MHz to 48 MHz is 1.6 to 1, so both ends cannot hold with margin. We keep the lower end,
which settling and slew need. On the schematic f0 at ff_hot was 49.8 MHz. The drawn preamp gives
44.8 / 38.4 / 56.2 MHz (tt / ss_cold / ff_hot, extracted, same run), 10 % to 13 % above the
schematic with its estimated wire loads; the causes were not separated. f0 at ff_hot is then 17 % above the noise
budget's 48 MHz bound. Lowering f0 by a larger Miller capacitance would lower the slew rate with it,
and the slew rate at ss_cold, 54.0 V/us, has 8 % left above its 50 V/us row, so we leave f0 where it
is. By the hand estimate above, f0 of 56 MHz against 48 MHz raises the white part of the noise
after CDS at ff_hot by about 8 %, and the total by about 7 % (about 143 uV against 134 uV).
