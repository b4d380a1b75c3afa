Noise integral stopped short
============================

The model's noise after CDS, the figure that the specification's noise row holds, read low on the
channel as first signed off, and its gain row compared the channel run with itself. Cases R27,
R28, R35, R37 and R38 of the design review give the failing cases in full; this note keeps the
cause and the fix in one place.

Cause
-----

- The integral stopped at 1 GHz. The density at pre weighted by 4 sin²(πfΔt) is still on a
  plateau there, because above 3·f0 the loop no longer holds the output noise at pre down. From
  the model testbench's own files the formula gave 205.7 / 199.2 / 216.7 uV at tt / ss_cold /
  ff_hot to 1 GHz, and 271.1 / 255.2 / 297.2 uV to 10 GHz.
- The density was referred to the input through the simulated response pre/inp. Above 1 GHz that
  response is set by parasitic feedthrough, 0.063 at 1 GHz and 0.007 at 10 GHz, not by the
  amplifier, so the referred density measured coupling: a noiseless 5 fF from inp to pre moved the
  figure from 271.1 uV to 242.8 uV.
- k and the follower gain were fitted from the same channel transient whose slope is the
  transistors' CDS gain, so row model_gain read 0.02 % to 0.04 % and could not fail.

Fix
---

- The density at pre is referred through the model's own G/(1 + jf/f0), with G and f0 from the
  preamp's .ac; the .ac and .noise sweeps reach 10 GHz, and the tail beyond is a power law fitted to
  the envelope 2·S_pre/G² over the last half decade. The testbench fails when that envelope falls
  slower than f^-1.5 or the tail is above a tenth of the variance (altcor/model.py).
- k and Cx come from the AC division hold/pre in the sample state with the follower and its 2 pF
  next stage attached, the follower gain from a DC sweep of the follower alone; the channel
  transient gives only the transistors' CDS gain.
- With the converged reading the cell as signed off gave 237.3 / 213.5 / 267.4 uV, above 250 uV
  at ff_hot. The preamp was reworked for its noise above 3·f0 (note on the preamp noise above the
  loop's bandwidth).

Result
------

tests/test_model.py holds the known answers: white noise through one pole at f0 = 50 MHz from a
dec 20 sweep stopped at 1 GHz, recovered to 1 % with its 3.2 % tail; an envelope that does not fall,
or falls as 1/f, fails; a tail above a tenth fails; a response with a feedthrough floor above f0
leaves the noise alone; the kT/C terms of the clamp and sample instants. On the reworked and
redrawn preamp, extracted, the model reads 175.3 / 153.6 / 203.7 uV with a tail of 0.38 / 0.32 / 0.45 % of the
variance, and model_gain 0.23 / 0.17 / 0.32 % (model runs of `make records` with the circuits of
commit a3eb045).
