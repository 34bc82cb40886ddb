# Capacitor array: unit pitch and wide metal4 spacing

## What failed

The first `loncaf_caps` array placed the MIM units at a pitch of 21.8 um along each row, so that the metal3 bottom plates (21.86 um wide) overlapped and each row became one vss band. DRC failed in both decks: 152 markers of `m4.5ab` in KLayout and 10173 of `met4.5b` in Magic (`signoff run build/work/caps/caps_work.toml --only drc,lvs,pex`).

Every unit carries its bottom-plate via3 strip in metal4 on its right edge, and that strip ended 0.355 um from the next unit's metal4 top plate. The top plate is about 19.6 um wide, so the wide-metal spacing of 0.4 um applies, not the 0.3 um of ordinary metal4.

## Fix

The pitch along a row is now 21.86 um, exactly the bottom-plate width. The plates abut, so each row is still one metal3 band, and the strip sits 0.415 um from the next top plate. Both decks are clean and LVS matches 59 devices (same run, extracted).

Note that there is only 0.045 um between a pitch that fails `m4.5ab` and one that splits the bottom plates apart. Split plates would need their own metal3 joints and bring `capm.2b` (1.2 um between separate bottom plates) into play.
