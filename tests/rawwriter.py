import numpy as np


def write_raw(path, columns, complex_values=False):
    """A binary ngspice raw file of one plot; the first column is the scale."""
    names = list(columns)
    scale = "frequency" if complex_values else "time"
    lines = ["Title: synthetic", "Date: none",
             "Plotname: " + ("AC Analysis" if complex_values else "Transient Analysis"),
             "Flags: " + ("complex" if complex_values else "real"),
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[names[0]])}", "Variables:"]
    for index, name in enumerate(names):
        kind = scale if index == 0 else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    data = np.column_stack([np.asarray(columns[name], dtype=complex if complex_values else float)
                            for name in names])
    if complex_values:
        data = np.column_stack([data.real, data.imag]).reshape(len(data), 2, -1).transpose(0, 2, 1).reshape(len(data), -1)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode())
        handle.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
