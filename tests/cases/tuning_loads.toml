# Tuning loads of the IBIS fixture study
#
# The PDK's own load index points and one R plus C and one ladder per group. None of them is an unseen
# load of the playback.

# Load index 1 to 10 pF
[[group]]
cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA"]

[[group.load]]
name = "c_1p"
c = "1p"

[[group.load]]
name = "c_3p"
c = "3p"

[[group.load]]
name = "c_10p"
c = "10p"

[[group.load]]
name = "r_c"
r = 25
c = "4p"

[[group.load]]
name = "ladder_6"
r = 50
c = "5p"
sections = 6

# Load index 2 to 30 pF
[[group]]
cells = ["sg13g2_IOPadOut30mA"]

[[group.load]]
name = "c_2p"
c = "2p"

[[group.load]]
name = "c_6p"
c = "6p"

[[group.load]]
name = "c_30p"
c = "30p"

[[group.load]]
name = "r_c"
r = 25
c = "10p"

[[group.load]]
name = "ladder_6"
r = 40
c = "20p"
sections = 6
