# Further unseen board loads of the delay calculator
#
# Chosen before the calculator ran, beside tests/cases/unseen_loads.toml, which it also reads, so that its
# checks cover the longest ladder it accepts and a higher series resistance. Nothing is tuned on them.

# Load index 1 to 10 pF
[[group]]
cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA"]

[[group.load]]
name = "r_high"
r = 100
c = "2.2p"

[[group.load]]
name = "ladder_20"
r = 50
c = "5.6p"
sections = 20

# Load index 2 to 30 pF
[[group]]
cells = ["sg13g2_IOPadOut30mA"]

[[group.load]]
name = "r_high"
r = 68
c = "6.8p"

[[group.load]]
name = "ladder_20"
r = 45
c = "15p"
sections = 20
