"""Writes small ngspice raw files for the tests."""

import numpy as np


def write(path, names, kinds, columns, binary=True, title="test", plot="Transient Analysis"):
    data = np.array(columns, dtype=float)
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[1]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(data.T.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for point in range(data.shape[1]):
                handle.write(f" {point}\t{data[0, point]:.15e}\n".encode())
                for row in data[1:]:
                    handle.write(f"\t{row[point]:.15e}\n".encode())
