# Comparator layout: calibration devices drawn without contacts

After the comparator was resized, `make all` drew the layout and its
extraction failed LVS. The layout's preamp_b had one NMOS gate more than
the schematic's, bank_cal ended at its two drivers, and the layout held
four nets more than the schematic.

## 1. Cause

xcal_a and xcal_b are single fingers of 0.225 x 0.5 um. Below 0.3 um
the kit's nmos PCell widens the diffusion under each stripe to a 0.3 um
pad and shifts the stripe by half the difference. That half, 0.0375 um,
is snapped to 0.035 um, so the window in which the PCell places
contacts is 0.295 um tall, 5 nm short of one contact with its diffusion
enclosure on both sides. The PCell then draws no contact, and the four
stripes of the two devices sat on bare diffusion. The floating xcal_b no
longer merged with xbank_bfix, its parallel twin on vdda, which gave
preamp_b the extra gate. Of the widths drawn from 0.16 um to 0.35 um,
only 0.225 um was hit.

## 2. Fix

layout/comparator.py finds every Metal1 stripe of a device PCell that
holds no contact, and draws one contact centred on the stripe's pad,
with Metal1 0.05 um past it above and below. `signoff run
signoff/comparator.toml --only drc,lvs` then passes both, and the
merged extraction holds the schematic's 85 devices.
