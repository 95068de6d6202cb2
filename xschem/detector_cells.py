"""Writes the supply detector's divider schematic."""
import os

from sheet import Sheet

HERE = os.path.dirname(os.path.abspath(__file__))

DIVIDER = dict(
    unit_w="1p41", unit_l=12.35,
    upper=5, lower=12,
    switch_w=5.0,
)


def divider():
    s = Sheet("detector_cells.py")
    p = DIVIDER
    count = p["upper"] + p["lower"]

    # equal units, OUT after the upper five
    nets = ["VDD"] + [f"U{k}" for k in range(1, p["upper"])] + ["OUT"]
    nets += [f"L{k}" for k in range(1, p["lower"])] + ["FOOT"]
    notes = {
        1: "17 equal units of 3.1 kohm, 12 of them below OUT, so OUT is 12/17 of VDD and meets tap 8 (1.1 V) at 1.56 V",
        2: "1.41 um wide, so the ratio's mismatch (0.13%, 2 mV of trip) stays below the slice's offset",
        6: "11 kohm at OUT on about 75 fF of slice input, so OUT follows VDD within about 0.8 ns",
    }
    for index in range(count):
        s.res(0, 100 * index, f"R{index + 1}", p["unit_w"], p["unit_l"], nets[index], nets[index + 1], "VSS",
              notes.get(index + 1))

    # power-down switch
    s.mos(0, 100 * count + 60, "M1", "nfet_01v8", p["switch_w"], 0.15, 1, "FOOT", "PDB", "VSS", "VSS",
          "about 100 ohm, 0.3% of the lower leg, which moves the trip by 1 mV, and off in power-down")

    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "PDB"), ("out", "OUT")])
    s.write(os.path.join(HERE, "tutrix_divider.sch"))


if __name__ == "__main__":
    divider()
