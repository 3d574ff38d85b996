from common import Table, env_number, print_figures, run_folder


def main(argv=None):
    folder = run_folder(argv)
    vdd = env_number("SIGNOFF_VDD")
    table = Table(folder / "power.dat")
    idd0 = table.scalar("idd0")
    idd31 = table.scalar("idd31")
    if idd0 <= 0 or idd31 <= 0:
        raise ValueError(f"{table.path}: supply current must be positive (idd0 {idd0}, idd31 {idd31})")

    print_figures(idd0_ma=idd0 * 1e3, idd31_ma=idd31 * 1e3, power_mw=1e3 * vdd * max(idd0, idd31))


if __name__ == "__main__":
    main()
