import math

from measure.ac import MeasureError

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


def range_ratio(f0_by_range):
    """Centre frequency of the highest range over that of the lowest. The caller gives each
    range's f0 with its own trimmed code held at one temperature and supply."""
    names = sorted(RANGES, key=lambda name: RANGES[name][1])
    if set(f0_by_range) != set(names):
        raise MeasureError(f"range ratio needs the f0 of exactly the ranges {', '.join(names)}, "
                           f"got {', '.join(sorted(f0_by_range)) or 'none'}")
    for name in names:
        f0 = f0_by_range[name]
        if not (isinstance(f0, (int, float)) and math.isfinite(f0) and f0 > 0):
            raise MeasureError(f"range {name}: f0 of {f0!r} is not a positive number")
    return f0_by_range[names[-1]] / f0_by_range[names[0]]
