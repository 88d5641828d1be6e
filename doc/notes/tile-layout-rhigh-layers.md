# rhigh from Magic needs nSD and EXTBlock

## Symptom
With the tile's GDS as Magic writes it, `signoff extract` finds no rhigh at all: eight resistors are missing and each preamplifier output net is left unmatched.

## Cause
Magic writes rhigh with pSD (14/0) but without nSD (7/0) and EXTBlock (111/0), and the kit's LVS deck recognises the device only under EXTBlock. The kit's own rhigh PCell draws pSD, nSD and EXTBlock over the same box.

## Fix
`make layout` copies each rhigh cell's pSD onto nSD and EXTBlock with a short KLayout step after Magic has written the GDS. The tile then matches its schematic and passes DRC.
