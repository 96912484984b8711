# Reference mission profile of the hand-computed shifts

# The mission is 10 years, so that its figures differ from the default
# profile's, and runs at 85 C, away from the 125 C at which the Arrhenius
# factor is 1 for any energy.
years = 10
temperature_c = 85
activation_energy_mev = 1122
mode = "worst_case"

[supplies]
vdd = 1.2
iovdd = 3.3

[pins.default]
toggle_rate = 0
high_duty = 0.5
enable_duty = 1.0
pad_high_duty = 0.5
