# The model's defaults carried a gain-32 string pole without Cf32

The model's parameter defaults, which are its tt figures so that it runs
without a parameter file, were taken from the model bench while tap 32 had
no feedback capacitor. The gain-32 capacitor came in on another branch, and
the merge kept the old defaults: FS32_HZ read 121.7 MHz, where the model
bench at tt in the signoff run of CI at commit 2a72325 gives 10.47 MHz.
doc/model.md still said that no Cf sat across tap 32 and compared the model
with a circuit that peaked by 2.6 dB.

No row saw it, because the model bench passes every parameter as a plusarg
from the corner's own block runs, so the defaults never enter a row. A chip
simulation that uses the defaults would have had a gain-32 bandwidth of 5.86
MHz from the model, against 4.76 MHz with the right pole and 5.14 MHz from
the ac bench.

Cause: the defaults are a copy of one run's figures, and nothing ties them
to the circuit after a merge.

Fix: the defaults are taken again from that run's tanlix_model.plusargs at
tt. doc/model.md, and its recorded runs at gain 32, now use them: make
model-sweep gives 32.00125 and 2.164 mV rms of output noise at gain 32,
against 32.00121 and 2.641 mV with the old pole.
