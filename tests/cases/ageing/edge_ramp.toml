# Hand-computed edge stress of the two pMOS of tests/cases/decks/edge_ramp.sp
#
# Each source sits on its own supply (lv on vdd = 1.2 V, hv on iovdd = 3.3 V)
# and each gate falls from the supply to 0 V from 1.5 to 2.1 ns and rises back
# from 11.3 to 11.6 ns, so Vsg is a known ramp. The input c2p crosses its 50 %
# threshold (0.6 V) at 1.2 ns rising and at 11.1 ns falling. Each window opens
# 1 ns ahead of its edge, so the rise window runs from 0 to 10 ns and the fall
# window from 10 to 21 ns.
#
# With k = m/n = 5.46 / 0.18 = 30.3333 and s_on the stress with the gate low,
# a linear ramp of Vsg from 0 to its top over T integrates to s_on T / (k + 1).
#
# Rise window
#   integral of s   = s_on (0.6 / 31.3333 + (10 - 2.1)) ns = s_on (0.019149 + 7.9) ns
#   step model      = 0 up to 1.2 ns, then s_on up to 10 ns = s_on 8.8 ns
#   excess          = s_on (0.019149 - 0.9) ns = -0.880851 s_on ns
#
# Fall window
#   integral of s   = s_on ((11.3 - 10) + 0.3 / 31.3333) ns = s_on (1.3 + 0.009574) ns
#   step model      = s_on from 10 to 11.1 ns, then 0 = s_on 1.1 ns
#   excess          = s_on (0.2 + 0.009574) ns = 0.209574 s_on ns
#
# lv: s_on = 1.2^30.3333 = exp(30.3333 * 0.182322) = exp(5.53042) = 252.250
# hv: the oxide ratio 6.945 / 1.9704 = 3.52467 (toxo of the kit's hv and lv
#     pMOS on typical models) gives 3.3 / 3.52467 = 0.936259 V,
#     and s_on = 0.936259^30.3333 = exp(30.3333 * -0.065863) = exp(-1.99784) = 0.135628
#
# The whole rise-window integral is 7.919 s_on ns, nine times the excess and of
# the other sign, and a factor of 2 on either figure is far outside 0.1 %.

relative = 1e-3
first_edge_ns = 1.0
second_edge_ns = 11.0
end_ns = 21.0
step_ps = 2.0

[lv]
device = "xlv"
s_on = 252.250
rise = -2.22195e-7
fall = 5.28652e-8

[hv]
device = "xhv"
s_on = 0.135628
rise = -1.19468e-10
fall = 2.84241e-11
