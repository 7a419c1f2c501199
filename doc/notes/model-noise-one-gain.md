# The model applied the gain-16 noise at every gain

The model took its input noise from noise.sp at gain 16 and used that
density at every gain code. The circuit's input-referred noise falls with
gain, because the string and the OTA count less at the input as the gain
rises. At tt noise.sp gives 35.46 nV/rtHz at gain 2 against 28.07 at gain
16 (39.77 against 31.79 at ss_hot), so at gain 2 the model's noise power was
37 % low and an SNR read from it about 2 dB too good. The model's document
then compared the model's measured floor with its own parameter and called
that agreement, which could not show the fault.

Cause: one density parameter, and no row that held the model's output noise
to the circuit at any gain other than 16.

Fix: the model bench runs noise.sp at every gain, and the model has one
density a tap (NOISE2_NV to NOISE32_NV), selected by the decoded tap as RL
is. The rows model_noise_g2 to model_noise_g32 measure the model's density
from its own zero-input output in Icarus and hold it within 10 % of the
circuit's .noise at the same gain and corner. In
`signoff sim signoff/tanlix.toml model --corner tt,ss_cold,ss_hot,ff_cold`
the worst was -3.02 % (gain 2, ss_hot). With the old single parameter the
same comparison would read 28.07 against 35.46 at gain 2, tt, or -20.8 %.
