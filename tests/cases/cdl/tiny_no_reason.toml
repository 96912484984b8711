# Known difference without a reason

[[difference]]
cell = "tiny_pad"
kind = "dantenna"
spice = { count = 2, area_um2 = 2.2912 }
cdl = { count = 2, area_um2 = 2.5924 }
