import math

import numpy as np

from common import Table, env_number, increasing, print_figures, run_folder

# REFERENCE EQUATION
# Near weak inversion the beta multiplier runs at I = n VT ln(K) / R.
K_RATIO = 4  # M2 320/1 against M1 80/1
SLOPE_FACTOR = 1.6  # n of the core at tt, where I R / (VT ln K) reads 1.62
VOLT_PER_KELVIN = 8.617333262e-5  # k/q
ZERO_CELSIUS = 273.15

# A dead reference, or one stuck in its zero-current state, lies outside this share of the expected value.
IREF_TOLERANCE = 0.2
SETTLE_BAND = 0.01
FINAL_SHARE = 0.02
SETTLED_SHARE = 0.1

# A reading outside these bounds is a broken probe, not a corner.
RESISTOR_OHM = (100.0, 5000.0)
TEMPERATURE_C = (-60.0, 150.0)


def final_value(time, iref):
    """Time-weighted mean over the last FINAL_SHARE of the record."""
    start = time[-1] - FINAL_SHARE * (time[-1] - time[0])
    later = time > start
    window_time = np.concatenate([[start], time[later]])
    window_iref = np.concatenate([[np.interp(start, time, iref)], iref[later]])
    return np.trapezoid(window_iref, window_time) / (time[-1] - start)


def last_exit(time, iref, final):
    """Last time iref lies outside the settle band, interpolated to the band edge."""
    tolerance = SETTLE_BAND * abs(final)
    outside = np.flatnonzero(np.abs(iref - final) > tolerance)
    if len(outside) == 0:
        return time[0]
    index = outside[-1]
    if index == len(time) - 1:
        return time[-1]

    edge = final + np.sign(iref[index] - final) * tolerance
    fraction = (edge - iref[index]) / (iref[index + 1] - iref[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def expected_current(resistance, temperature_c):
    thermal_voltage = VOLT_PER_KELVIN * (temperature_c + ZERO_CELSIUS)
    return SLOPE_FACTOR * thermal_voltage * math.log(K_RATIO) / resistance


def resistor_reading(table, time):
    """(ohm, deg C) of the deck's copy of the reference resistor at the end of the record."""
    voltage = final_value(time, table.real("vres"))
    current = final_value(time, table.real("ires"))
    temperature = final_value(time, table.real("temp_c"))
    if current <= 0:
        raise ValueError(f"{table.path}: resistor copy carries {current:.4g} A")
    resistance = voltage / current
    if not RESISTOR_OHM[0] <= resistance <= RESISTOR_OHM[1]:
        raise ValueError(f"{table.path}: resistor copy reads {resistance:.4g} ohm")
    if not TEMPERATURE_C[0] <= temperature <= TEMPERATURE_C[1]:
        raise ValueError(f"{table.path}: temperature reads {temperature:.4g} C")
    return resistance, temperature


def settle(time, iref, ramp, expected):
    """Settle time in seconds after the ramp, or the sentence saying why there is none."""
    final = final_value(time, iref)
    if abs(final - expected) > IREF_TOLERANCE * expected:
        return None, (f"reference current ends at {final * 1e6:.2f} uA, more than {IREF_TOLERANCE:.0%} "
                      f"from the {expected * 1e6:.2f} uA that its resistor gives, so no figure is printed")

    exit_time = last_exit(time, iref, final)
    if exit_time > time[-1] - SETTLED_SHARE * (time[-1] - time[0]):
        return None, (f"reference current leaves the {SETTLE_BAND:.0%} band at {exit_time * 1e6:.3f} us, "
                      f"inside the last {SETTLED_SHARE:.0%} of the record, so no figure is printed")
    return max(exit_time - ramp, 0.0), None


def main(argv=None):
    folder = run_folder(argv)
    ramp = env_number("SIGNOFF_RAMP")
    table = Table(folder / "startup.dat")
    time = increasing(table.real("time"), table.path, minimum=10)
    iref = table.real("iref")
    if ramp >= time[-1]:
        raise ValueError(f"{table.path}: record ends at {time[-1]:.4g} s, before the ramp ends")

    resistance, temperature = resistor_reading(table, time)
    expected = expected_current(resistance, temperature)
    settle_time, problem = settle(time, iref, ramp, expected)
    if problem:
        print(problem)
        return
    print_figures(iref_ratio=final_value(time, iref) / expected, settle_us=settle_time * 1e6)


if __name__ == "__main__":
    main()
