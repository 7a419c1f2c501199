# Links in series with R went through tracks

In the first drawn core, the links between R's pieces (RMIDP, RMIDN and the
centre tap CR) left each head on a via stack and a metal 3 stub and ran on a
2 um metal 2 track, as every other net did. Magic's resistance extraction
(make series) gave 13.9 Ohm a side in series with R.

Every stack down to a head adds to the voltage across R, and the pieces of
each link sat up to five pitches apart. The piece row was reordered to
FP FN GP GN GN GP FN FP, which is still common-centroid, so that the two
pieces of CR and of RMIDN are neighbours. Those links now join the heads on
metal 1, and RMIDP joins its heads on metal 2 over them. The same run then
gave 11.8 Ohm a side, of which 10.5 Ohm lie inside the pieces' B heads (see
the design review, C3), leaving 1.2 Ohm of wiring.
