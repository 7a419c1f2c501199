# Via stacks of one net crowded each other

The first DRC of the drawn core found three via2 faults (via2.1a_b, via2.2
and Magic's via2.2 - 2 * via2.4), all on one net. Two stubs of the same net
came down onto one track a few tenths of a micron apart. Each stub drew its
own via stack, and the two arrays of cuts overlapped or sat closer than the
cut spacing. layout/core.py's own spacing check passed, because it compares
only different nets.

Fix: stubs now only record where they land on a track, and each track gets
one via stack for every group of landings that overlap or lie within
0.5 um. DRC then passed in Magic and in the kit's KLayout deck.
