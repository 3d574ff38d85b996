import numpy as np

from common import print_figures, read_supply, read_two_ports, run_folder, supply_problem


def figures(networks):
    s11 = np.array([network.s[:, 0, 0] for network in networks])  # code, frequency
    s21 = np.array([network.s[:, 1, 0] for network in networks])
    s22 = np.array([network.s[:, 1, 1] for network in networks])
    gain_db = 20 * np.log10(np.abs(s21))

    # Phase against code 31, wrapped per frequency and never unwrapped along it
    phase = np.angle(s21 / s21[31], deg=True)
    spread = phase.max(axis=0) - phase.min(axis=0)

    return {
        "gain_max_db": gain_db[31].min(),
        "gain_range_db": (gain_db[31] - gain_db[0]).min(),
        "step_min_db": np.diff(gain_db, axis=0).min(),
        "phase_spread_deg": spread.max(),
        "s11_max_db": (20 * np.log10(np.abs(s11))).max(),
        "s22_max_db": (20 * np.log10(np.abs(s22))).max(),
    }


def main(argv=None):
    folder = run_folder(argv)
    idd = read_supply(folder)
    networks = read_two_ports(folder, "sp")

    problem = supply_problem(idd)
    if problem:
        print(problem)
        return
    print_figures(idd_ma=idd * 1e3, **figures(networks))


if __name__ == "__main__":
    main()
