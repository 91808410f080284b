# Comparator layout: three rule failures of the first cuts

**Seen.** The first cuts of layout/comparator.py failed the kit's DRC
on NBL.a and M1.d, and LVS kept five dummy devices that the schematic
does not have.

**Cause.** A PMOS row whose n-well was over 3 um tall made the deck
generate nBuLay, which left notches against the ntap's own buried
layer (NBL.a). The Metal1 stripes of the 0.3 um to 0.5 um devices were
below the minimum area (M1.d). Dummies that shared diffusion with the
input pair or the banks kept a real net on one side, so LVS could not
drop them as shorted.

**Fix.** PMOS rows are drawn with fingers of at most 2 um (the 3 um and
2.4 um devices as two fingers). Each short stripe gets a 0.21 x 0.45 um
Metal1 landing under its via. Every dummy sits in its own diffusion
with all its terminals on vss. `signoff run signoff/comparator.toml
--only drc,lvs` then passes both.
