# Inputs of tests/test_switch_ac.py besides design/sizing.json and tests/cases/kit/switches.csv
# One ac point of the committed spiral with its inductor switch between the taps

# Corner of the kit models, and the spiral model at its temperature
corner = "tt"
frequency_hz = 5e9
vdd_v = 1.2
# Current from outn into outp, in A
drive_a = 1.0
