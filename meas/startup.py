import numpy as np

from common import Table, env_number, increasing, print_figures, run_folder

IREF_DESIGN = 100e-6
# A dead reference, or one stuck in its zero-current state, lies outside this share of the design value.
IREF_TOLERANCE = 0.3
SETTLE_BAND = 0.01
FINAL_SHARE = 0.02
SETTLED_SHARE = 0.1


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


def settle(time, iref, ramp):
    """Settle time in seconds after the ramp, or the sentence saying why there is none."""
    final = final_value(time, iref)
    if abs(final - IREF_DESIGN) > IREF_TOLERANCE * IREF_DESIGN:
        return None, (f"reference current ends at {final * 1e6:.2f} uA, more than {IREF_TOLERANCE:.0%} "
                      f"from {IREF_DESIGN * 1e6:.0f} uA, so no figure is printed")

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

    settle_time, problem = settle(time, iref, ramp)
    if problem:
        print(problem)
        return
    print_figures(settle_us=settle_time * 1e6)


if __name__ == "__main__":
    main()
