"""Writer of ngspice-style wrdata records for the measurement tests."""


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
