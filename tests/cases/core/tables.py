# ------------------------------------------------------------------------
# tables.py       vector tables of core.test, as wrdata writes them
# ------------------------------------------------------------------------

# Writes garbled_ring.txt (one value that is no number) and
# missing_tap_ring.txt (no v_ring__ring_s026); run from this folder.

import math


def write(path, header, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(row) + "\n")


rows = []
for n in range(6):
    t = n * 1e-12
    rows.append([f"{t:.6e}", f"{1.2 + 0.3 * math.sin(2 * math.pi * 17.5e9 * t):.6e}", f"{1.2:.6e}", "-1.1e-02"])

garbled = [list(row) for row in rows]
garbled[3][1] = "nan?"
write("garbled_ring.txt", ["time", "v_ring", "v_ring__ring_s026", "supply"], garbled)
write("missing_tap_ring.txt", ["time", "v_ring", "supply"], [[row[0], row[1], row[3]] for row in rows])
