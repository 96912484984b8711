# Hand-computed worst-case shifts of the reference profile

# These figures were worked out with bc -l (scale 20), apart from knage, for
# reference.toml: 10 years at 85 C, 1122 meV, vdd 1.2 V and iovdd 3.3 V,
# every pMOS at full gate bias from the supply on its own bulk.
#
# Law: dVth = r * A * (t_eff * (Vsg / r)^(m/n))^n = r * A * t_eff^n * (Vsg / r)^m
# with A = 0.0016, m = 5.46, n = 0.18 and r = tox_dev / tox_lv. The oxide
# thicknesses are the toxo of the kit's PSP parameter files at mos_tt, where
# the corner multiplier is 1.0: hv pMOS 6.945 nm and lv pMOS 1.9704 nm.
#
# Mission time, with a year of 365.25 days
#   t = 10 * 365.25 * 86400 = 315576000 s
#
# Arrhenius factor from 85 C (358.15 K) to 125 C (398.15 K)
#   Ea / k = 1.122 eV / 8.617333262e-5 eV/K = 13020.269 K
#   1/398.15 - 1/358.15 = -2.8050998e-4 1/K
#   exponent = 13020.269 * -2.8050998e-4 = -3.6523155
#   factor = exp(-3.6523155) = 0.025931017
#
# Effective time at 125 C
#   t_eff = 315576000 s * 0.025931017 = 8183206.5 s
#   t_eff^n = exp(0.18 * ln 8183206.5) = 17.551985
#
# Oxide ratio of the hv pMOS
#   r = 6.945 / 1.9704 = 3.5246650

arrhenius_factor = 0.025931017
effective_time_s = 8183206.5

# hv pMOS on iovdd, Vsg = 3.3 V
#   equivalent voltage = 3.3 / 3.5246650 = 0.93625918 V
#   power term = 0.93625918^5.46 = exp(5.46 * ln 0.93625918) = 0.69794732
#   raw shift = 0.0016 * 17.551985 * 0.69794732 = 0.019600577 V = 19.600577 mV
#   shift = 3.5246650 * 19.600577 mV = 69.085469 mV
[[shift]]
kind = "hv"
supply = "iovdd"
cell = "sg13g2_IOPadOut4mA"
device = "xpclamp.xclamp_g0_r0"
raw_mv = 19.600577
shift_mv = 69.085469

# hv pMOS on vdd, Vsg = 1.2 V
#   equivalent voltage = 1.2 / 3.5246650 = 0.34045788 V
#   power term = 0.34045788^5.46 = exp(5.46 * ln 0.34045788) = 0.0027865455
#   raw shift = 0.0016 * 17.551985 * 0.0027865455 = 7.8255046e-5 V = 0.078255046 mV
#   shift = 3.5246650 * 0.078255046 mV = 0.27582282 mV
[[shift]]
kind = "hv"
supply = "vdd"
cell = "sg13g2_IOPadIn"
device = "xleveldown.xp_hvinv"
raw_mv = 0.078255046
shift_mv = 0.27582282

# lv pMOS on vdd, Vsg = 1.2 V, r = 1
#   equivalent voltage = 1.2 V
#   power term = 1.2^5.46 = exp(5.46 * ln 1.2) = 2.7060113
#   raw shift = 0.0016 * 17.551985 * 2.7060113 = 0.075993390 V = 75.993390 mV
#   shift = 1 * 75.993390 mV = 75.993390 mV
[[shift]]
kind = "lv"
supply = "vdd"
cell = "sg13g2_IOPadOut4mA"
device = "xgatelu.xpgate_levelup.xp_i_inv"
raw_mv = 75.993390
shift_mv = 75.993390
