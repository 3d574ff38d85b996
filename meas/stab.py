import numpy as np

from common import covers, print_figures, read_supply, read_two_ports, run_folder, supply_problem

BAND_HZ = (0.1e9, 10e9)


def figures(networks):
    s = np.array([network.s for network in networks])  # code, frequency, port, port
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]

    # Rollet
    delta = s11 * s22 - s12 * s21
    k = np.array([network.stability for network in networks])

    return {"k_min": k.min(), "delta_max": np.abs(delta).max()}


def main(argv=None):
    folder = run_folder(argv)
    idd = read_supply(folder)
    networks = read_two_ports(folder, "stab")
    covers(networks[0].f, *BAND_HZ, f"{folder}/stab_0.dat")

    problem = supply_problem(idd)
    if problem:
        print(problem)
        return
    print_figures(idd_ma=idd * 1e3, **figures(networks))


if __name__ == "__main__":
    main()
