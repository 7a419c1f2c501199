# String test counted the whole side as gain 16

At the commit that added tap 32, `python3 -m unittest discover -s tests`
failed in test_gain_sixteen_is_a_ratio_of_counts: 32.0 against 16.

Cause: the test took the gain-16 ratio from the number of pieces in a side,
which held only while tap 16 ended the string. With 64 pieces a side the
whole string is gain 32.

Fix: the test walks each side's string from OUT, one piece at a time, and
checks the count at every tap, so taps 2, 4, 8, 16 and 32 must sit after 4,
8, 16, 32 and 64 pieces. A tap one piece off now fails it as well.
