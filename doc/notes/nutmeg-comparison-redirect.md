# Comparison in a control-block let read as a redirect

The first core_loop deck printed "ambiguous output redirect" and no figures,
although every measurement had a value.

Cause: in a `.control` block the shell reads `>` and `<` in a `let` line as
output and input redirection, so `let ok = (x > 0)` never ran and the later
test of `ok` found no vector.

Fix: the deck compares with `gt` and `lt`. It still prints no figure when a
side's vector is missing, so the row reads as not measured instead of
passing.

The first trim search made the same slip: `let valid = abs(reading) < 100`
made no vector, so the search reported trim_ok = 0 on a behavioural deck
whose best code is 15. It compares with lt, gt and eq now, and
tests/test_trim_search.py runs it on behavioural decks, so a comparison that
stops working fails a test.
