# Loop benches passed a loop that was positive at DC

Every Tian bench swept from 1 kHz (bias_loop and ota_booster_loop from
100 Hz) and accepted a loop whose phase there lay between 0 and -360 deg.
cm_loop at gain 2 sat at -180 deg below 1 kHz and rose to about -168 deg at
1 kHz, so it passed with 60.8 deg although the loop was positive at DC (see
the note on the VCM pin). Five decks carried their own copy of this check.

Cause: a loop that is positive at DC has a phase near +-180 deg at low
frequency, and any phase lead below the first point can carry it into the
accepted range. The sign of a loop is only seen well below its lowest pole
or zero.

Fix: every loop bench sweeps from 1 Hz and writes its loop gain with wrdata
(frequency, loop_db, loop_deg). benches/loop_margin.py reads the curve,
unwraps the phase from its first point and prints pm_deg, crossover_mhz and
dc_gain_db only if the gain at 1 Hz is above 0 dB and the phase there is
within 90 deg of zero. A curve that starts above 1 Hz, a missing or garbled
file, or no 0 dB crossing exits non-zero with nothing printed. core_loop
passes its two sides as p= and n= and gets the worse side's figures plus
pm_p_deg and pm_n_deg. dm_loop keeps its curve file, dm_loop_gain.txt, for
the datasheet plot.

Run on the circuit before the VCM buffer, the new guard rejected cm_loop at
gain 2 at tt and ff_cold (-180.0 deg at 1 Hz) and bias_loop with VCM through
1 kOhm (-180.0 deg) and 100 kOhm (+180.0 deg).
