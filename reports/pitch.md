# Least slice pitch

Written by `chmig min-pitch` on the source template. Each source slice is compacted under each
rule table at pitches on the 5 nm grid into the template's row (rails, li rails and n-well as the
slice generators place them at that pitch), and the least pitch at which it fits is given.
Contacts are single. The reason at 5 nm less is the chain of rules on the positive cycle, or
the row that cannot be drawn.

| slice | min_sc (um) | min (um) | relaxed (um) |
|---|---|---|---|
| buf__source | 3.135 | 3.170 | 3.320 |
| pfal_and2__source | 3.815 | 3.850 | 4.060 |

The template's pitch is 4.600 um.

## Chains at 5 nm less

- buf__source, min_sc at 3.130 um: short by 0.005 um on template row -> li.3 -> li.5 -> licon size -> licon.5c -> licon.14 -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
- buf__source, min at 3.165 um: short by 0.005 um on origin -> half diff/tap.3 -> psc in psd -> licon size -> psc in psd -> diff/tap.3 -> diff/tap.2 -> licon.14 -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
- buf__source, relaxed at 3.315 um: short by 0.005 um on origin -> half diff/tap.3 -> psc in psd -> licon size -> psc in psd -> diff/tap.3 -> diff/tap.2 -> licon.14 -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
- pfal_and2__source, min_sc at 3.810 um: short by 0.005 um on template row -> li.3 -> li.5 -> licon size -> li.5 -> li.3 -> li.1 -> li.3 -> li.1 -> li.3 -> pc in li -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> bond -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
- pfal_and2__source, min at 3.845 um: short by 0.005 um on origin -> half diff/tap.3 -> psc in psd -> licon size -> psc in psd -> diff/tap.3 -> diff/tap.2 -> licon.14 -> licon size -> pc in li -> li.3 -> li.1 -> li.3 -> pc in li -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> bond -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
- pfal_and2__source, relaxed at 4.055 um: short by 0.005 um on origin -> half diff/tap.3 -> psc in psd -> licon size -> psc in psd -> diff/tap.3 -> diff/tap.2 -> licon.14 -> licon size -> pc in li -> li.3 -> li.1 -> li.3 -> pc in li -> licon size -> licon.8a -> poly.2 -> licon.8a -> licon size -> licon.9 + psdm.5a -> bond -> diff/tap.2 -> diff/tap.3 -> nsc in nsd -> licon size -> nsc in nsd -> diff/tap.10 -> slice edge -> template pitch
