# A node named NULL joined the two sides' compensation

When the mirror load and compensation of each side moved into their own cell,
tanlix_core_load, the node between the nulling resistors and the MIM
capacitor was named NULL. The dc bench then gave a core transfer of 0.38 and
a gain error of -61 %, with a sensible operating point at zero input.

ngspice does not prefix a node named NULL with the instance path, so both
instances of the cell shared one global node. ERRP and ERRN were joined
through two sets of six nulling resistors (about 2 kOhm), which took most of
the differential loop gain. A two-instance divider deck shows the shared node
(v(null) at top level, no x1.null).

Fix: the node is COMP. With it the core transfer is 1.0009 again at tt
(signoff sim of dc at gain 2 and 16).
