import numpy as np

from common import Table, env_number, increasing, print_figures, read_supply, run_folder, supply_problem

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0


def noise_figure_db(inoise, temp_celsius):
    """Noise figure referred to a 290 K source; inoise includes the source resistor at the bench temperature."""
    bench_source = 4 * BOLTZMANN * (temp_celsius + 273.15) * SOURCE_OHM
    reference_source = 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM
    if np.any(inoise ** 2 < bench_source):
        raise ValueError("inoise lies below the source resistor's own noise")

    factor = 1 + (inoise ** 2 - bench_source) / reference_source
    return 10 * np.log10(factor)


def main(argv=None):
    folder = run_folder(argv)
    temp_celsius = env_number("SIGNOFF_TEMP")
    idd = read_supply(folder)
    table = Table(folder / "noise.dat")
    increasing(table.real("frequency"), table.path)
    inoise = table.real("inoise_spectrum")

    problem = supply_problem(idd)
    if problem:
        print(problem)
        return
    print_figures(idd_ma=idd * 1e3, nf_max_db=noise_figure_db(inoise, temp_celsius).max())


if __name__ == "__main__":
    main()
