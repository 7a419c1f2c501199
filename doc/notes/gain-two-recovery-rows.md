# Start-up and overload rows at gain 2

tanlix_ctrl selects gain 2 at reset, so the circuit powers up at gain 2, but
the start-up and overload rows ran at gain 16 alone. Gain 2 puts the most
output common mode back onto the OTA inputs through the string, which is
where the common-mode loop was positive at DC before the VCM buffer.

The same benches now run at gain 2 as own rows beside the gain-16 ones.
signoff writes the row's parameters after the deck body as well, so at =
{gain = 2} overrides the decks' own .param gain=16.

| Row (four corners) | Circuit as designed | IREF at 0 |
|---|---|---|
| startup_g2, vocm_error_mv | -0.127 to 0.006 mV | 483 to 1091 mV, fails |
| startup_gain_g2, gain_error_pct | 0.005 to 0.049 % | -100 %, fails |
| no_latch_g2, recovery_diff_mv | -1.8e-7 to 6.8e-8 mV | -0.011 to 1.0 mV, passes |
| no_latch_recovery_gain_g2, recovery_gain_error_pct | 0.005 to 0.048 % | -100.35 to -100.0 %, fails |

no_latch_g2 passes a dead circuit, as no_latch does at gain 16, because the
difference of two dead outputs is zero. It catches a latch, and
no_latch_recovery_gain_g2 catches the dead and unbiased circuit. With the
IREF reference's lower gate tied to its own drain (the planted fault on the
reference), recovery_gain_error_pct read -100.2 % at tt and -100.4 % at
ff_cold.

The IREF-at-0 and fault runs used a scratch copy of the project and were not
committed (`signoff sim signoff/tanlix.toml startup --corner
tt,ss_cold,ss_hot,ff_cold --samples 0 --at gain=2 --at vddd_delay_us=-20,20`
and the same for overload with `--at gain=2`).
