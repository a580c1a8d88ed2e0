# First LVS runs of the drawn acc_core

**What failed.** The first two LVS runs of the drawn core failed. In the first, the layout's tp net held the bodies of xmpph and xmppf, and port vdd lacked two pfet bodies. In the second, C2 had nine MIM units and C1 eleven.

**Run.** `signoff run signoff/acc_core.toml --only drc,lvs,pex` on `build/layout/acc_core.gds` from `make layout`.

**Cause.** The P pair was drawn in an n-well on tp, following the device comment in `cells/buf_input.sp` ("bulk on tail for headroom at 4.25 V"). The netlist line, which every bench simulates, puts the bulk of xmpph and xmppf on vdd. The second fault was a slip in the MIM pattern table: the centre row read "hahcaha", which is not symmetric and holds three C1 units and three C2 units where the layout needs two and four.

**Fix.** The P pair sits in a vdd n-well with its dummies on vdd, as in the netlist. The comment in `cells/buf_input.sp` still disagrees with its netlist line and is left for the cell's owner. The centre row reads "hahchah", a palindrome, so every row and the whole array are symmetric about the centre unit.
