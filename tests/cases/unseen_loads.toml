# Unseen board loads of the IBIS playback
#
# Chosen before any playback ran, off the PDK's load index and apart from the fixture study's
# tuning loads. Nothing is tuned on them. Each group spans its pads' own load index.

# Load index 1 to 10 pF
[[group]]
cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA"]

[[group.load]]
name = "c_small"
c = "1.5p"

[[group.load]]
name = "c_large"
c = "8.2p"

[[group.load]]
name = "r_c"
r = 33
c = "4.7p"

[[group.load]]
name = "ladder_5"
r = 40
c = "6.8p"
sections = 5

[[group.load]]
name = "ladder_8"
r = 75
c = "3.3p"
sections = 8

# Load index 2 to 30 pF
[[group]]
cells = ["sg13g2_IOPadOut30mA"]

[[group.load]]
name = "c_small"
c = "3.3p"

[[group.load]]
name = "c_large"
c = "27p"

[[group.load]]
name = "r_c"
r = 22
c = "12p"

[[group.load]]
name = "ladder_5"
r = 30
c = "18p"
sections = 5

[[group.load]]
name = "ladder_8"
r = 60
c = "8.2p"
sections = 8
