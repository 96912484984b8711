# Hand-computed edge stress of the two pMOS of tests/cases/decks/pad_edge_ramp.sp
#
# Both sources sit on vdd = 1.2 V, as in the receiver, and the board's pad
# swings to iovdd = 3.3 V. The pad crosses its threshold, half of iovdd
# (1.65 V), at 1.25 ns rising and at 11.15 ns falling. Each window opens 1 ns
# ahead of its edge, so the rise window runs from 0 to 10 ns and the fall
# window from 10 to 21 ns.
#
# With k = m/n = 5.46 / 0.18 = 30.3333 and s_on the stress at Vsg = 1.2 V, a
# linear ramp of Vsg between 0 and 1.2 V over T integrates to s_on T / (k + 1),
# and T = 0.4 ns gives s_on 0.0127660 ns.
#
# hv pMOS, gate padres rising 0 to 3.3 V from 1.1 to 2.2 ns, so Vsg = 1.2 - gate
# falls from 1.2 V at 1.1 ns to 0 at 1.1 + 1.1 x 1.2 / 3.3 = 1.5 ns. On the way
# back the gate falls from 11.2 ns and reaches 1.2 V at 11.2 + 1.1 x 2.1 / 3.3
# = 11.9 ns, so Vsg rises from 0 at 11.9 ns to 1.2 V at 12.3 ns.
#   rise: integral = s_on (1.1 + 0.0127660) ns, step model = s_on 1.25 ns
#         excess = s_on (-0.1372340) ns
#   fall: integral = s_on (0.0127660 + 21 - 12.3) ns, step model = s_on (21 - 11.15) ns
#         excess = s_on (-1.1372340) ns
# lv pMOS, gate padres_n falling 1.2 V to 0 from 1.4 to 1.8 ns and rising back
# from 11.5 to 11.9 ns.
#   rise: integral = s_on (0.0127660 + 10 - 1.8) ns, step model = s_on (10 - 1.25) ns
#         excess = s_on (-0.5372340) ns
#   fall: integral = s_on (11.5 - 10 + 0.0127660) ns, step model = s_on (11.15 - 10) ns
#         excess = s_on (0.3627660) ns
#
# lv: s_on = 1.2^30.3333 = 252.250
# hv: the oxide ratio 6.945 / 1.9704 = 3.52467 gives 1.2 / 3.52467 = 0.340458 V,
#     and s_on = 0.340458^30.3333 = exp(30.3333 x -1.077464) = 6.39621e-15
#
# The figures below were worked out with bc -l (scale 40). The whole rise
# window of the hv pMOS integrates to s_on 1.1127660 ns, and the step model
# switching at the core's threshold (0.6 V, crossed at 1.0909 ns) would give an
# excess of s_on (+0.0218569) ns, both far from the figure below.

relative = 1e-3
level_v = 1.65
first_edge_ns = 1.0
second_edge_ns = 11.0
end_ns = 21.0
step_ps = 2.0

[hv]
device = "xhvinv"
s_on = 6.39621e-15
rise = -8.77778e-25
fall = -7.27399e-24
whole_rise = 7.11749e-24
rise_at_core_level = 1.39801e-25

[lv]
device = "xlvinv"
s_on = 252.250
rise = -1.35517e-7
fall = 9.15077e-8
