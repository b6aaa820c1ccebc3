# Via3 band off the top plate for some MIM sizes

The ramp MIM's top plate is reached through one band of via3 under a met4 strip
that stops 0.2 um inside the plate. With the plate at 5.8 um instead of 6.5 um,
KLayout reported m4.3 (met4 enclosure of via3, 0.065 um) and Magic reported
met4.3 and via3.4 at the ends of the band.

Cause: the number of vias was taken from the plate width with a margin that
left the outer vias touching the strip's ends for some widths.

Fix: the band holds as many vias at 0.4 um pitch as fit with 0.4 um from the
plate's edge to the outer via centres, so the strip encloses every via by
0.1 um at any plate width. Runs: `signoff run` with `--only drc,lvs` on copies
of the stage configuration with the MIM at 5.8 and 7.2 um (and the pass gate
and sense inverter resized), both clean.
