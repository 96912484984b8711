# Known differences of the tiny_antenna pair

[[difference]]
cell = "tiny_pad"
kind = "dantenna"
reason = "The CDL draws the clamp gate antenna diode at 0.78 x 0.78 um, the SPICE at 0.64 x 0.48 um."
spice = { count = 2, area_um2 = 2.2912 }
cdl = { count = 2, area_um2 = 2.5924 }
