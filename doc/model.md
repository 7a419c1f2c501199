# Tanlix real-number model

tanlix_model (model/tanlix_model.sv) stands in for the macro in the chip team's simulations. It is a real-number SystemVerilog module for Icarus (`iverilog -g2012`), driven by a fixed time step, and it models the gain code, the closed-loop bandwidth, the input-referred noise floor and the input offset. Its parameters come from simulations of the blocks at one corner, and the model bench holds its gain at gain 16 to the transistor circuit's at the same corner.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| inp, inn | input | real | input pins, V |
| sel[3:0] | input | logic | SEL3 to SEL0 as the level shifters see them, sel[0] for gain 2 |
| outp, outn | output | real | output pins, V, about VCM = 1.65 V |

## Equations

The taps are decoded as the level shifters do it. Tap 2 is closed when sel[0] is high or when no other line is high, and taps 4, 8 and 16 follow sel[1], sel[2] and sel[3]. With two taps closed the lower gain wins, because the closed tap nearer the outputs shorts the rest of the string. An X or Z on any select line puts NaN on both outputs at once, and the model restarts from common mode when the select is known again.

For the closed tap k, with RL_k the string's resistance from the outputs to the sensed tap and R the core's resistor (both differential):

- beta_k = Rb / (Rb + RL_k), the share of the output that the bleed Rb leaves at the OTA inputs
- G_k = T (RL_k / R) / (1 + 1 / (A0 beta_k)), with T the core's transfer (voltage across R over Vin) and A0 the OTA's open-loop gain
- vin = (inp - inn) + Vos + en sqrt(B) n, with n a unit normal draw per step and B = 1 / (2 STEP) the noise bandwidth
- H_k(s) = G_k / ((1 + s / (2 pi fs_k)) (1 + s / (2 pi beta_k fu))), the string's own pole times the loop pole
- outp = VCM + vout / 2, outn = VCM - vout / 2

Each pole is advanced by its exact response to a step that is constant over one time step, so the update is stable at any step, and the step only has to resolve the poles. We chose STEP_NS = 1 ns. The fastest pole is the loop pole at gain 2 (24 MHz at tt, 34 MHz at ff_cold), whose time constant of 4.7 ns or more is over four steps. The noise is white up to the step's Nyquist frequency (500 MHz with the 1 ns step), so its density at the input is en whatever the step. It comes from `$dist_normal` with the seed parameter, so a run repeats exactly.

## Parameters

The defaults are the tt figures of the model bench, so the model runs without a parameter file. The decks named below are in benches/. Each parameter can be overridden at instantiation or by a plusarg `+tanlix_NAME=VALUE`, with NAME the parameter's name in lower case.

| Parameter | Unit | Source bench | tt value |
|---|---|---|---|
| TRANSFER | V/V | model_core.sp, voltage across R over the input | 1.00085 |
| R_OHM | Ohm | model_core.sp, voltage across R over the summing-node current | 12259.1 |
| RL2_OHM, RL4_OHM, RL8_OHM, RL16_OHM | Ohm | model_string.sp, outputs to sense nodes over the force current | 24518.2, 49036.4, 98072.6, 196145 |
| FS2_HZ, FS4_HZ, FS8_HZ, FS16_HZ | Hz | model_string.sp, -3 dB point of the same transimpedance with Cf | 4.405e6, 3.456e6, 3.516e6, 5.324e6 |
| RB_OHM | Ohm | model_ota.sp, RL16 beta / (1 - beta) with beta the sense nodes over the outputs | 95116.8 |
| A0 | V/V | model_ota.sp, open-loop gain at 10 Hz | 5513.17 (74.8 dB) |
| FU_HZ | Hz | model_ota.sp, unity-gain frequency | 30.14e6 |
| NOISE_NV | nV/rtHz | noise.sp at gain 16 | 28.07 |
| OFFSET_MV | mV | offset.sp at gain 16, at the model bench's own sample | 0.0 |
| SEED | | fixed seed of the noise draws | 1 |
| VCM | V | output common mode, fixed | 1.65 |
| STEP_NS | ns | time step, chosen | 1.0 |

The offset bench runs at the nominal sample in the model bench, where the circuit has no mismatch and the offset is below 1e-7 mV. A chip team that wants a mismatched part sets OFFSET_MV from the offset row instead (7.85 mV at 3 sigma, ss_hot, in the signoff run of 2026-12-24 at commit 014bc0a).

## The model bench

The command bench `model` in signoff/tanlix.toml (benches/model.py) runs once at each corner. It lists the six analog blocks in `cell`, so the core is its extraction as in every other bench. In $SIGNOFF_DIR it writes one deck per block from benches/model_*.sp, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST included after each title, and runs them in ngspice with one thread:

- model_core.sp drives the core, its loads and the bias from the 1 kOhm sources at +/-25 mV, with the summing nodes held at 1.665 V in place of the OTA loop.
- model_string.sp holds the outputs at +/-0.2 V about 1.665 V and the summing nodes at 1.665 V, for each tap in turn, and takes the string's pole from a small-signal sweep.
- model_ota.sp drives the OTA's inputs open loop, with the bias, the CMFB, the string at gain 16, the 2 pF loads and the estimated wire loads.
- noise.sp and offset.sp, the row benches, run as they are at gain 16.
- model_circuit.sp is the transistor reference: the whole circuit's DC gain at gain 16 from half scale either way, as the dc bench takes gain_error_pct.

The script turns the block figures into the model's parameters, writes them to tanlix_model.plusargs in the same folder, compiles the model with its testbench (model/tanlix_model_tb.sv) and runs it at gain 16. The testbench measures the DC gain from half of full scale either way, 2 us of settling and 50 us of averaging at each level. The script prints:

| Figure | Meaning |
|---|---|
| model_gain16 | the model's DC gain at gain 16 |
| circuit_gain16 | the whole circuit's DC gain at gain 16 |
| gain_error_pct | model over circuit, less one, in percent (row model_agreement, within 0.5 %) |
| model_gain_error_pct | model over 16, less one, in percent (own row model_gain_g16, within 1 %) |

The script exits non-zero when ngspice or Icarus fails, prints an error, or leaves a figure missing, twice or not finite, and when a parameter is out of range (a failed measure reads -1). The whole circuit's gain never enters a parameter.

## Agreement

`signoff sim signoff/tanlix.toml model --corner tt,ss_cold,ss_hot,ff_cold -j 2`:

| Corner | Model gain | Circuit gain | gain_error_pct | model_gain_error_pct |
|---|---|---|---|---|
| tt | 16.0051 | 16.0042 | 0.0057 | 0.032 |
| ss_cold | 16.004 | 16.0026 | 0.0062 | 0.022 |
| ss_hot | 16.000 | 15.9988 | 0.0070 | -0.0005 |
| ff_cold | 16.008 | 16.0070 | 0.0051 | 0.049 |

The bench takes about 17 s of CPU time at each corner on one core.

The planted fault tests/faults/string_piece_missing.patch leaves the last piece before tap 16 out of each side of the string. At tt the model then gives 15.505 against the circuit's 15.504, so model_agreement still holds (0.006 %), and model_gain_g16 fails at -3.09 %.

## Bandwidth

The model's -3 dB bandwidth, worked out from its tt parameters, against the ac bench at tt:

| Gain | Loop pole, beta fu (MHz) | String pole (MHz) | Model bandwidth (MHz) | ac bench (MHz) |
|---|---|---|---|---|
| 2 | 23.97 | 4.40 | 4.27 | 4.40 |
| 4 | 19.89 | 3.46 | 3.36 | 3.42 |
| 8 | 14.84 | 3.52 | 3.34 | 3.44 |
| 16 | 9.84 | 5.32 | 4.36 | 4.82 |

The model is 10 % low at gain 16, where the loop pole comes nearest the string's pole. We take the difference to be the feedback capacitors, which raise beta above the string's pole, while the model's loop pole uses the DC beta.

## Running it

The model runs without parameters at tt:

```
iverilog -g2012 -o tanlix.vvp model/tanlix_model.sv my_bench.sv
vvp -n tanlix.vvp
```

For another corner, pass the plusargs file that the model bench wrote in that corner's run folder (spec/model/CORNER under the output folder of `signoff run` or `signoff sim`):

```
vvp -n tanlix.vvp $(cat build/sim_model/spec/model/ss_hot/tanlix_model.plusargs)
```

## Recorded runs

These runs take too long for CI and are run with make on the tt defaults (MODEL_PARAMETERS=FILE takes a plusargs file instead). Both use the model testbench, and model/records.py reads its records.

`make model-sweep` measures the DC gain at every code as the model bench does, then records the differential output at zero input for 640 us every 10 ns. The noise floor is the mean power density over 10 to 500 kHz, well below the poles, referred to the input by the measured gain. With 314 bins in that band, the figure scatters by about 3 %.

| Gain | Model gain | Error against the code (%) | dc bench at tt (%) | Output noise (mV rms) | Input noise (nV/rtHz) |
|---|---|---|---|---|---|
| 2 | 2.00125 | 0.0625 | 0.0321 | 0.135 | 27.06 |
| 4 | 4.00237 | 0.0594 | 0.0410 | 0.242 | 27.97 |
| 8 | 8.00393 | 0.0491 | 0.0393 | 0.474 | 27.83 |
| 16 | 16.00375 | 0.0234 | 0.0260 | 1.059 | 28.94 |

The model's gain agrees with the dc bench within 0.031 % at every code. It reads high at gain 2 because A0 is taken with the gain-16 string as load, and the gain-2 string loads the OTA more. The noise floor agrees with NOISE_NV (28.07 nV/rtHz) within the scatter.

`make model-spectrum` drives gain 2 with 0.8 Vpp differential at 100 kHz and records the differential output for 64 periods (640 us) after 20 us of settling, every 10 ns. The spectrum has 64000 samples with a rectangular window, since the record holds a whole number of periods, so the bins are 1562.5 Hz wide and the fundamental falls in bin 64. THD is taken by benches/thd.py over harmonics 2 to 10.

| Figure | Value |
|---|---|
| gain at 100 kHz | 2.00072 |
| THD | -99.2 dBc |
| largest bin other than the fundamental | -99.0 dBc |
| SNR, DC excluded, up to 50 MHz | 72.4 dB |
| noise floor, 10 kHz to 1 MHz, referred to the input | 27.04 nV/rtHz |

The model is linear, so the harmonic bins hold noise alone and THD reads at the noise floor. The circuit's THD at gain 2 comes from the thd bench (-78.3 dBc at ss_hot), not from the model.

The first sweep failed. It read a gain of 0 at gain 2, and its zero-input record there was all zeros, because the model did not work out its gain until the select first changed (doc/notes, "The model gave gain 0 until the select first changed"). The tables above are from the model as fixed, and both runs then passed.

## Limits

- Noise is white. The circuit's 1/f noise below 100 kHz is not modelled.
- A0 and fu are taken with the gain-16 load at every code.
- Nothing clips or slews: the model has no output swing limit, no supply and no start-up.
- The output common mode is exactly VCM.
