# Thick-oxide marker and tip implant short of their margins at row ends

The kit's rules diff/tap.22 (hvi encloses every diffusion and tap that it
marks by 0.18 um) and hvntm.3 (hvntm encloses every n+ diffusion inside hvi
by 0.185 um) failed in 36 and 10 places of the drawn core. Signoff's DRC
passed the cell: the kit's KLayout deck here has no rule on either enclosure
(its hvi and hvntm rules are width and spacing), and Magic's full rules did
not report them.

Cause: each nfet unit drew hvi and hvntm to its abutment box, which lies
NFET_MARGIN_X (0.15 um, half the diffusion gap between units) beside the
diffusion, and each substrate tap strip drew hvi at its 0.125 um implant
margin. Inside a row the neighbour's shapes made up the margin. At the row
ends, at the ends of the tap strips and beside the shorter cascode units of
the upper row, nothing did.

Fix: the nfet unit draws hvi 0.18 um and hvntm 0.185 um past its diffusion,
beyond its box, and the tap strip draws hvi 0.18 um past its tap. No unit
moved and the cell's bounding box is unchanged. layout/marker_check.py
measures both rules on the core's GDS in `make test` (make markers), and
tests/test_layout_markers.py holds it to probe cells drawn short of each
margin and to the core's nfet unit and tap strip drawn alone.
