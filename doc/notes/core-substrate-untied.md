# The first drawn core left its substrate untied

The first LVS of the drawn core failed: ten nfet bodies sat on a net that
signoff called untied_substrate, while the VSSA port held only the pfet
dummies.

The substrate tap strips beside the nfet rows were joined by metal 1 straps
to the VSSA trunk, but the trunk only spanned the VSSA tracks of the two
lowest channels. The straps of the upper rows ended beside empty space, so
the taps, the nfet dummies and every nfet body formed a net of their own.

Fix: the VSSA trunk now runs up to every tap strap. LVS then matched.
