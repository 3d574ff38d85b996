import numpy as np

from common import Table, covers, increasing, print_figures, read_supply, run_folder, supply_problem

BAND_HZ = (1e3, 10e9)


def loop_gain_max(frequency, x, xb):
    low, high = BAND_HZ
    band = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    loop_gain = x / xb
    return np.abs(loop_gain[band]).max()


def main(argv=None):
    folder = run_folder(argv)
    idd = read_supply(folder)
    table = Table(folder / "loop.dat")
    frequency = increasing(table.real("frequency"), table.path)
    covers(frequency, *BAND_HZ, table.path)
    x = table.complex("v(xdut.xiref.x)")
    xb = table.complex("v(xdut.xiref.xb)")

    problem = supply_problem(idd)
    if problem:
        print(problem)
        return
    print_figures(idd_ma=idd * 1e3, loop_gain_max=loop_gain_max(frequency, x, xb))


if __name__ == "__main__":
    main()
