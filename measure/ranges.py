# range name: (RANGE pin level, nominal centre frequency in Hz), in rising frequency
RANGES = {"2m": (0, 2e6), "20m": (1, 20e6)}
NOMINAL_HZ = {name: nominal for name, (_, nominal) in RANGES.items()}

# trim point
TRIM_TEMP = 27
TRIM_VDD = 3.3

# AC sweep about the nominal centre frequency
SWEEP_SPAN = (0.2, 5.0)
SWEEP_POINTS_PER_DECADE = 200

# phase of v(OUTP)-v(OUTN) over the input at f0 when the loop gain is under 1
EXPECTED_PEAK_PHASE_DEG = 0.0
