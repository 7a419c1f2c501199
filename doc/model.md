# Tanlix real-number model

tanlix_model (model/tanlix_model.sv) stands in for the macro in the chip team's simulations. It is a real-number SystemVerilog module for Icarus (`iverilog -g2012`), driven by a fixed time step, and it models the gain code, the closed-loop bandwidth, the input-referred noise floor at each gain and the input offset. Its parameters come from simulations of the blocks at one corner. The model bench holds its gain at gains 16 and 32 to the transistor circuit's at the same corner, and the noise that it puts out at every gain to the circuit's .noise at that gain.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| inp, inn | input | real | input pins, V |
| sel[4:0] | input | logic | SEL4 to SEL0 as the level shifters see them, sel[0] for gain 2 |
| trim[5:0] | input | logic | TRIM5 to TRIM0 as the level shifters see them, two's complement (-32 to +31) |
| outp, outn | output | real | output pins, V, about VCM = 1.65 V |

## Equations

The taps are decoded as the level shifters do it. Tap 2 is closed when sel[0] is high or when no other line is high, and taps 4, 8, 16 and 32 follow sel[1] to sel[4]. With two taps closed the lower gain wins, because the closed tap nearer the outputs shorts the rest of the string. An X or Z on any select or trim line puts NaN on both outputs at once, and the model restarts from common mode when both codes are known again.

For the closed tap k, with RL_k the string's resistance from the outputs to the sensed tap and R the core's resistor (both differential):

- beta_k = Rb / (Rb + RL_k), the share of the output that the bleed Rb leaves at the OTA inputs
- G_k = T (RL_k / R) / (1 + 1 / (A0 beta_k)), with T the core's transfer (voltage across R over Vin) and A0 the OTA's open-loop gain
- Vos = OFFSET_MV - trim TRIM_STEP_MV, with trim the signed code on the trim lines, since positive codes lower the offset
- vin = (inp - inn) + Vos + en_k sqrt(B) n, with en_k the input density at tap k, n a unit normal draw per step and B = 1 / (2 STEP) the noise bandwidth
- H_k(s) = G_k / ((1 + s / (2 pi fs_k)) (1 + s / (2 pi beta_k fu))), the string's own pole times the loop pole
- outp = VCM + vout / 2, outn = VCM - vout / 2

Each pole is advanced by its exact response to a step that is constant over one time step, so the update is stable at any step, and the step only has to resolve the poles. We chose STEP_NS = 1 ns. The fastest pole is the loop pole at gain 2 (24 MHz at tt, 34 MHz at ff_cold), whose time constant of 4.7 ns or more is over four steps. The fastest string pole is at gain 32, where Cf32 sits across the tap (10.5 MHz at tt, 13.8 MHz at ff_cold). The factors of both poles are worked out when the select changes, not every step. The noise is white up to the step's Nyquist frequency (500 MHz with the 1 ns step), so its density at the input is en_k whatever the step. It comes from `$dist_normal` with the seed parameter, so a run repeats exactly.

## Parameters

The defaults are the tt figures of the model bench, so the model runs without a parameter file. The decks named below are in benches/. Each parameter can be overridden at instantiation or by a plusarg `+tanlix_NAME=VALUE`, with NAME the parameter's name in lower case.

| Parameter | Unit | Source bench | tt value |
|---|---|---|---|
| TRANSFER | V/V | model_core.sp, voltage across R over the input | 1.00085 |
| R_OHM | Ohm | model_core.sp, voltage across R over the summing-node current | 12259.1 |
| RL2_OHM to RL32_OHM | Ohm | model_string.sp, outputs to sense nodes over the force current | 24518.2, 49036.4, 98072.6, 196145, 392291 |
| FS2_HZ to FS32_HZ | Hz | model_string.sp, -3 dB point of the same transimpedance with Cf | 4.716e6, 3.666e6, 3.555e6, 5.351e6, 10.47e6 |
| RB_OHM | Ohm | model_ota.sp, RL16 beta / (1 - beta) with beta the sense nodes over the outputs | 95116.3 |
| A0 | V/V | model_ota.sp, open-loop gain at 10 Hz | 5513.17 (74.8 dB) |
| FU_HZ | Hz | model_ota.sp, unity-gain frequency | 30.10e6 |
| NOISE2_NV to NOISE32_NV | nV/rtHz | noise.sp at each gain, at 100 kHz | 35.46, 30.64, 28.81, 28.07, 27.75 |
| OFFSET_MV | mV | offset.sp at gain 16, at the model bench's own sample | 0.0 |
| TRIM_STEP_MV | mV | model_core.sp, the trim DAC's current into SUMP less that into SUMN from code -32 to +31, over 63, times R/2 | 0.508502 |
| SEED | | fixed seed of the noise draws | 1 |
| VCM | V | output common mode, fixed | 1.65 |
| STEP_NS | ns | time step, chosen | 1.0 |

The offset bench runs at the nominal sample in the model bench, where the circuit has no mismatch and the offset is below 1e-7 mV. A chip team that wants a mismatched part sets OFFSET_MV from the offset row instead (7.85 mV at 3 sigma, ss_hot, in the signoff run of CI at commit 2a72325). The tt values in the table are the model bench's tanlix_model.plusargs at tt in the signoff run of CI at commit 2a72325, and TRIM_STEP_MV that of the run at commit 5111cce, which gave every other parameter unchanged. The defaults first came from a run at commit 90d65ec, before the gain-32 Cf was in the string, and carried a string pole of 121.7 MHz at gain 32 until they were taken again from that run.

## The model bench

The command bench `model` in signoff/tanlix.toml (benches/model.py) runs once at each corner. It lists the six analog blocks in `cell`, so the core is its extraction as in every other bench. In $SIGNOFF_DIR it writes one deck per block and gain from benches/model_*.sp, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST included after each title and the gain set after them, and runs them in ngspice with one thread:

- model_core.sp drives the core, its loads and the bias from the 1 kOhm sources at +/-25 mV, with the summing nodes held at 1.665 V in place of the OTA loop.
- model_string.sp holds the outputs at +/-0.2 V about 1.665 V and the summing nodes at 1.665 V, for each of the five taps in turn, and takes the string's pole from a small-signal sweep.
- model_ota.sp drives the OTA's inputs open loop, with the bias, the CMFB, the string at gain 16, the 2 pF loads and the estimated wire loads.
- noise.sp, the row bench, runs at gains 2, 4, 8, 16 and 32, and offset.sp at gain 16.
- model_circuit.sp is the transistor reference: the whole circuit's DC gain at gains 16 and 32 from half scale either way (0.4 V over the gain at the input), as the dc bench takes gain_error_pct.

The script turns the block figures into the model's parameters and writes them to tanlix_model.plusargs in the same folder. It then compiles the model with its testbench (model/tanlix_model_tb.sv) and runs its noise test once. For each gain in turn the testbench measures the DC gain from half of full scale either way, 2 us of settling and 50 us of averaging at each level, then sets the input to zero differential at common mode and, after 2 us, records 1.024 ms of the differential output. Each record sample is the mean of ten 10 ns readings, so the record has 100 ns samples and the mean nulls the noise that sampling would fold back from multiples of 10 MHz.

The script takes the density of each record over 10 to 500 kHz, well below the closed-loop poles (the lowest is the string's pole at gain 8, 2.7 MHz at ss_hot), from a transform with a rectangular window after the mean is removed: the mean of the power in the band's 502 bins of 977 Hz, square-rooted and divided by the gain that the model showed at that code. With 502 bins a draw scatters the figure by about 2.2 % (one sigma), and the poles take 0.3 to 0.7 % off it. The same seed runs at every corner, so the draws are the same and the scatter shows as a fixed offset at each gain. The script prints:

| Figure | Meaning |
|---|---|
| model_gain16, model_gain32 | the model's DC gain at gains 16 and 32 |
| circuit_gain16, circuit_gain32 | the whole circuit's DC gain at gains 16 and 32 |
| gain_error_pct | model over circuit at gain 16, less one, in percent (row model_agreement, within 0.5 %) |
| model_gain_error_pct | model over 16, less one, in percent (own row model_gain_g16, within 1 %) |
| gain_error_pct_g32 | model over circuit at gain 32, less one, in percent (own row model_agreement_g32, within 0.5 %) |
| circuit_noise_nv_gN | noise.sp at gain N, nV/rtHz |
| model_noise_nv_gN | the model's input-referred density at gain N, from its own output, nV/rtHz |
| noise_error_pct_gN | model over circuit at gain N, less one, in percent (own rows model_noise_g2 to model_noise_g32, within 10 %) |

The script exits non-zero when ngspice or Icarus fails, prints an error, or leaves a figure missing, twice or not finite, when a parameter is out of range (a failed measure reads -1), and when a noise record is missing, unreadable, off its uniform grid or too short to give 400 bins in the band. The whole circuit's gain never enters a parameter.

The model's density at gain N is set from noise.sp at gain N at the same corner, so a model_noise row does not predict the circuit's noise from the blocks. It shows that the model selects the density of the closed tap, turns it into the right noise per step, and refers it to the input with the right gain. Before these rows the model took the gain-16 density at every gain (doc/notes, "The model applied the gain-16 noise at every gain"), which would read -20.8 % at gain 2 at tt.

## Agreement

The model bench in the signoff run of CI at commit 2a72325, at the four corners:

| Corner | Model gain 16 | Circuit gain 16 | gain_error_pct | model_gain_error_pct | Model gain 32 | Circuit gain 32 | gain_error_pct_g32 |
|---|---|---|---|---|---|---|---|
| tt | 16.008 | 16.004 | 0.0216 | 0.048 | 31.993 | 31.998 | -0.0148 |
| ss_cold | 16.006 | 16.003 | 0.0202 | 0.037 | 31.991 | 31.995 | -0.0118 |
| ss_hot | 16.003 | 15.999 | 0.0248 | 0.017 | 31.978 | 31.984 | -0.0177 |
| ff_cold | 16.010 | 16.007 | 0.0187 | 0.063 | 32.002 | 32.006 | -0.0133 |

The model's gain carries its own noise, which moves a 50 us average by about 0.01 % at gain 16. Without noise the tt figure at gain 16 is 16.0047.

| Gain | tt circuit (nV/rtHz) | tt model | tt error (%) | ss_cold error | ss_hot circuit | ss_hot model | ss_hot error | ff_cold error |
|---|---|---|---|---|---|---|---|---|
| 2 | 35.46 | 34.43 | -2.91 | -3.00 | 39.77 | 38.57 | -3.02 | -2.87 |
| 4 | 30.64 | 30.40 | -0.81 | -0.97 | 34.59 | 34.23 | -1.05 | -0.63 |
| 8 | 28.81 | 28.57 | -0.81 | -1.00 | 32.60 | 32.25 | -1.08 | -0.65 |
| 16 | 28.07 | 27.82 | -0.90 | -0.97 | 31.79 | 31.46 | -1.05 | -0.79 |
| 32 | 27.75 | 27.02 | -2.63 | -2.62 | 31.44 | 30.58 | -2.72 | -2.57 |

The bench takes about 41 s at each corner on one core, of which the model's noise test in Icarus is 16 s.

The planted fault tests/faults/string_piece_missing.patch leaves the last piece before tap 16 out of each side of the string. Applied to a copy of the tree, at tt the model then gives 15.508 against the circuit's 15.504, so model_agreement still holds (0.022 %), and model_gain_g16 fails at -3.08 %.

The offset at trim codes +31 and -32 at gain 16, the model with its TRIM_STEP_MV from model_core.sp at the same corner against the whole circuit's offset bench at the same code (own row model_trim_offset, within 5 %), in the signoff run of CI at commit 5111cce:

| Corner | Circuit at +31 (mV) | Model at +31 | Error (%) | Circuit at -32 (mV) | Model at -32 | Error (%) |
|---|---|---|---|---|---|---|
| tt | -15.7483 | -15.7647 | 0.104 | 16.2399 | 16.2700 | 0.185 |
| ss_cold | -15.6443 | -15.6840 | 0.254 | 16.1316 | 16.1870 | 0.344 |
| ss_hot | -15.9128 | -15.9212 | 0.053 | 16.4100 | 16.4311 | 0.128 |
| ff_cold | -15.8787 | -15.9010 | 0.140 | 16.3726 | 16.4112 | 0.236 |

## Bandwidth

The model's -3 dB bandwidth, worked out from its tt parameters above, against `signoff sim signoff/tanlix.toml ac --corner tt --at gain=2,4,8,16,32 --samples 0` in `make plots` on 2026-12-24, on the circuit of commit abb2898:

| Gain | Loop pole, beta fu (MHz) | String pole (MHz) | Model bandwidth (MHz) | ac bench (MHz) | ac bench peaking (dB) |
|---|---|---|---|---|---|
| 2 | 23.93 | 4.72 | 4.55 | 4.65 | 0 |
| 4 | 19.86 | 3.67 | 3.55 | 3.59 | 0 |
| 8 | 14.82 | 3.55 | 3.38 | 3.49 | 0 |
| 16 | 9.83 | 5.35 | 4.38 | 5.02 | 0 |
| 32 | 5.87 | 10.47 | 4.76 | 5.14 | 0.03 |

The model is 13 % low at gain 16 and 7 % low at gain 32, where the loop pole comes nearest the string's pole. We take the difference to be the feedback capacitors, which raise beta above the string's pole, while the model's loop pole uses the DC beta. The model has real poles only, so it shows no peaking; the circuit peaks by 0.03 dB at gain 32 and not at all at the other gains.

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

The model testbench (model/tanlix_model_tb.sv) applies the trim code given by `+trim=N`, 0 by default, in every test. Its offset test, `+test=offset +gain=N`, measures the gain at the code as the gain test does, then prints `model_offset_mv`, the mean differential output over 200 us at zero input divided by that gain. The noise moves that figure by about 2 uV.

## Recorded runs

These runs are not in CI and are run with make on the tt defaults (MODEL_PARAMETERS=FILE takes a plusargs file instead). Both use the model testbench, and model/records.py reads its records.

`make model-sweep` measures the DC gain at every code as the model bench does, then records the differential output at zero input for 640 us every 10 ns. The noise floor is the mean power density over 10 to 500 kHz, well below the poles, referred to the input by the measured gain. With 314 bins in that band, the figure scatters by about 3 %. The run on 2026-12-24 with the defaults above, against the dc bench at tt in the signoff run of CI at commit 2a72325:

| Gain | Model gain | Error against the code (%) | dc bench at tt (%) | Output noise (mV rms) | Input noise (nV/rtHz) |
|---|---|---|---|---|---|
| 2 | 2.00125 | 0.0626 | 0.0321 | 0.176 | 34.19 |
| 4 | 4.00238 | 0.0595 | 0.0410 | 0.270 | 30.55 |
| 8 | 8.00393 | 0.0491 | 0.0392 | 0.489 | 28.57 |
| 16 | 16.00375 | 0.0234 | 0.0260 | 1.060 | 28.94 |
| 32 | 32.00125 | 0.0039 | -0.0055 | 2.164 | 26.81 |

The model's gain agrees with the dc bench within 0.031 % at every code. It reads high at gain 2 because A0 is taken with the gain-16 string as load, and the gain-2 string loads the OTA more. The input noise column is the model's floor at each code, and the model_noise rows above compare that floor with the circuit.

`make model-spectrum` drives gain 2 with 0.8 Vpp differential at 100 kHz and records the differential output for 64 periods (640 us) after 20 us of settling, every 10 ns. The spectrum has 64000 samples with a rectangular window, since the record holds a whole number of periods, so the bins are 1562.5 Hz wide and the fundamental falls in bin 64. THD is taken by benches/thd.py over harmonics 2 to 10.

| Figure | Value |
|---|---|
| gain at 100 kHz | 2.00079 |
| THD | -97.2 dBc |
| largest bin other than the fundamental | -96.9 dBc |
| SNR, DC excluded, up to 50 MHz | 70.1 dB |
| noise floor, 10 kHz to 1 MHz, referred to the input | 34.19 nV/rtHz |

The model is linear, so the harmonic bins hold noise alone and THD reads at the noise floor. The circuit's THD at gain 2 comes from the thd bench (-78.3 dBc at ss_hot), not from the model.

Both tables are from the runs on 2026-12-24 with the tt defaults above. An earlier model read a gain of 0 at gain 2 until the select first changed (doc/notes, "The model gave gain 0 until the select first changed"), and another kept the previous tap for one code after each change (doc/notes, "The model kept the previous tap after a select change"); both are fixed.

## Limits

- Noise is white. The circuit's 1/f noise below 100 kHz is not modelled.
- A0 and fu are taken with the gain-16 load at every code.
- The poles are real, so the peaking of gain 32 without its Cf does not show.
- The noise density at each gain is the circuit's at 100 kHz.
- Nothing clips or slews: the model has no output swing limit, no supply and no start-up.
- The output common mode is exactly VCM.
