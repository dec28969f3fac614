# Trim fingers narrower than 0.3 um

## Cause

The first split of the K fingers gave the low-gain parts and the smallest main part widths of 0.15 and 0.26 um at lengths near 1 um. For fingers that narrow the generator puts the gate contact's metal1 pad less than 0.18 um from the source and drain pads. The kit's DRC deck reported 32 errors of M1.b on the four narrow fingers, while LVS matched.

## Fix

Every trim finger is now at least 0.3 um wide, and the small weights come from length instead. XMP3h0 is 0.3 um by 4.8 um, XMP3h1 0.3 um by 2.3 um and XMP3k0 0.3 um by 1.2 um. Their widths and lengths were set again from operating points of the K steps at every G, because a long finger does not carry exactly its W/L share.

## Run

`signoff run signoff/front_end.toml --only drc,lvs` on the drawn front end, before and after the change.
