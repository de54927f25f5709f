"""Writer of ngspice raw files for the tests, in ngspice's own layout."""

import numpy as np

KINDS = {"frequency": "frequency grid=3", "time": "time"}


def plot(name, scale_name, scale, **vectors):
    return name, [(scale_name, np.asarray(scale))] + [(key, np.asarray(value)) for key, value in vectors.items()]


def ac(frequency, **vectors):
    return plot("AC Analysis", "frequency", frequency, **vectors)


def transient(time, **vectors):
    return plot("Transient Analysis", "time", time, **vectors)


def write(path, plots, ascii=False, append=False):
    with open(path, "ab" if append else "wb") as stream:
        for name, columns in plots:
            stream.write(_plot_bytes(name, columns, ascii))


def _plot_bytes(name, columns, ascii):
    points = len(columns[0][1])
    complex_data = any(np.iscomplexobj(values) for _, values in columns)
    lines = [
        "Title: frivga test case",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {name}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(columns)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, (key, _) in enumerate(columns):
        kind = KINDS.get(key, "voltage" if key.startswith("v(") else "notype")
        lines.append(f"\t{index}\t{key}\t{kind}")
    lines.append("Values:" if ascii else "Binary:")
    header = ("\n".join(lines) + "\n").encode()

    dtype = complex if complex_data else float
    table = np.column_stack([np.asarray(values, dtype=dtype) for _, values in columns])
    if not ascii:
        return header + table.astype("<c16" if complex_data else "<f8").tobytes()

    text = []
    for index, row in enumerate(table):
        for column, value in enumerate(row):
            number = f"{value.real:.15e},{value.imag:.15e}" if complex_data else f"{value:.15e}"
            text.append(f" {index}\t{number}" if column == 0 else f"\t{number}")
        text.append("")
    return header + ("\n".join(text) + "\n").encode()
