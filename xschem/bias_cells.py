"""Writes the reference, reference switch and clock leaf schematics."""
import os

from sheet import Sheet

HERE = os.path.dirname(os.path.abspath(__file__))
GENERATOR = "bias_cells.py"

BIAS = dict(
    core_nw=2.0, core_nl=1.0, core_kw=8.0, core_knf=2,
    ncascode_w=8.0, ncascode_l=0.5,
    mirror_w=8.0, mirror_l=1.0, cascode_w=16.0, cascode_l=0.5, cascode_nf=2,
    cascode_bias_w=1.5, cascode_bias_l=1.0,
    res_w="1p41", res_l=41.35,
    sense_w=3.0, sense_nf=3, pull_w=1.26, pull_l=10.0, pull_nf=3, sense_cap=7.0, ok_cap=3.0,
    inject_w=0.42, inject_l=0.5, boost_w=16.0, boost_l=0.5, boost_nf=2,
    okdown_l=8.0,
)
REFSWITCH = dict(switch_w=150.0, switch_nf=30)
CLOCK = dict(delay_w=0.42, delay_l=0.7)


def place(column, row):
    return column * 260, row * 180


def bias():
    s = Sheet(GENERATOR)
    p = BIAS

    def mos(column, row, *args, **kwargs):
        s.mos(*place(column, row), *args, **kwargs)

    # beta multiplier core
    mos(0, 0, "M1", "pfet_01v8_lvt", p["mirror_w"], p["mirror_l"], 1, "A1", "VP", "VDD", "VDD",
        "wide lvt for low overdrive, so the cascodes keep room at ff, 125 C and low supply")
    mos(1, 0, "M2", "pfet_01v8_lvt", p["mirror_w"], p["mirror_l"], 1, "A2", "VP", "VDD", "VDD")
    mos(0, 1, "M21", "pfet_01v8_lvt", p["cascode_w"], p["cascode_l"], p["cascode_nf"], "NG", "VPC", "A1", "VDD",
        "wide, so M21 and M25 stay saturated on 0.25 V")
    mos(1, 1, "M22", "pfet_01v8_lvt", p["cascode_w"], p["cascode_l"], p["cascode_nf"], "VP", "VPC", "A2", "VDD")
    mos(0, 2, "M3", "nfet_01v8", p["core_nw"], p["core_nl"], 1, "NG", "NG", "VSS", "VSS")
    mos(1, 2, "M4", "nfet_01v8", p["core_kw"], p["core_nl"], p["core_knf"], "B4", "NG", "NR", "VSS",
        "four times M3")
    mos(2, 3, "M28", "nfet_01v8_lvt", p["ncascode_w"], p["ncascode_l"], 1, "VP", "NG", "B4", "VSS",
        "holds the drain of M4, whose DIBL would move the current with VDD")
    s.res(*place(1, 3), "R1", p["res_w"], p["res_l"], "NR", "VSS", "VSS", "sets 10 uA at tt")

    # cascode bias
    mos(11, 0, "M23", "pfet_01v8_lvt", p["cascode_bias_w"], p["cascode_bias_l"], 1, "VPC", "VPC", "VDD", "VDD",
        "leaves 0.25 to 0.5 V across M1 and M5 from ss to ff")
    mos(11, 2, "M24", "nfet_01v8", p["core_nw"], p["core_nl"], 1, "VPC", "NG", "VSS", "VSS")
    mos(12, 0, "M26", "pfet_01v8", 0.42, 0.15, 1, "VPC", "PDB", "VDD", "VDD", "parks VPC at VDD in power-down")

    # output branch
    mos(2, 0, "M5", "pfet_01v8_lvt", p["mirror_w"], p["mirror_l"], 1, "A5", "VP", "VDD", "VDD")
    mos(2, 1, "M25", "pfet_01v8_lvt", p["cascode_w"], p["cascode_l"], p["cascode_nf"], "VBN", "VPC", "A5", "VDD")
    mos(2, 2, "M6", "nfet_01v8", 2.0, 0.5, 1, "VBN", "VBN", "VSS", "VSS", "the tails mirror this 10x")

    # current detector
    mos(3, 0, "M7", "pfet_01v8", p["pull_w"], p["pull_l"], p["pull_nf"], "SENSE", "VSS", "VDD", "VDD",
        "weak pull-up, well below the detector copy, in three fingers like M8")
    mos(3, 1, "M8", "nfet_01v8", p["sense_w"], 0.5, p["sense_nf"], "SENSE", "VBN", "VSS", "VSS",
        "detector copy of the reference, three fingers to discharge C1 quickly")
    s.cap(*place(3, 2), "C1", p["sense_cap"], p["sense_cap"], "SENSE", "VDD",
          "about 100 fF, so SENSE follows a fast VDD ramp past the gate of M19")

    # start-up injection
    mos(4, 0, "M10", "pfet_01v8", 4.0, 0.5, 1, "KICK", "PD", "VDD", "VDD",
        "BIASOK is low in power-down, so this switch keeps M9 and M27 off")
    mos(4, 1, "M9", "pfet_01v8", p["inject_w"], p["inject_l"], 1, "NG", "BIASOK", "KICK", "VDD",
        "injects a bounded current into NG until BIASOK rises")

    # VBN boost
    mos(13, 0, "M27", "pfet_01v8_lvt", p["boost_w"], p["boost_l"], p["boost_nf"], "A27", "VP", "KICK", "VDD",
        "four times M5, charges the tail gates until BIASOK rises, short to keep VP light")
    mos(13, 1, "M29", "pfet_01v8", 1.0, 0.15, 1, "VBN", "BIASOK", "A27", "VDD")

    # power-down
    mos(5, 1, "M11", "nfet_01v8", 0.42, 0.15, 1, "VBN", "PD", "VSS", "VSS")
    mos(6, 1, "M12", "nfet_01v8", 0.42, 0.15, 1, "NG", "PD", "VSS", "VSS")
    mos(5, 0, "M13", "pfet_01v8", 0.42, 0.15, 1, "VP", "PDB", "VDD", "VDD")
    mos(6, 0, "M14", "pfet_01v8", 1.0, 0.15, 1, "SENSE", "PDB", "VDD", "VDD",
        "presets SENSE and C1 within a 3 ns PD pulse, so BIASOK cannot stay high after it")
    mos(7, 0, "M15", "pfet_01v8", 0.42, 0.15, 1, "PDB", "PD", "VDD", "VDD")
    mos(7, 1, "M16", "nfet_01v8", 0.42, 0.15, 1, "PDB", "PD", "VSS", "VSS")

    # BIASOK = NOR(SENSE, PD)
    mos(8, 0, "M17", "pfet_01v8", 0.84, 0.15, 1, "NORMID", "PD", "VDD", "VDD")
    mos(8, 1, "M18", "pfet_01v8", 0.84, 0.15, 1, "BIASOK", "SENSE", "NORMID", "VDD")
    mos(9, 1, "M19", "nfet_01v8", 0.42, p["okdown_l"], 1, "BIASOK", "SENSE", "VSS", "VSS",
        "long: the VBN dip as the tails restart after bypass can't clear BIASOK; M20 clears it on PD")
    mos(10, 1, "M20", "nfet_01v8", 0.42, 0.15, 1, "BIASOK", "PD", "VSS", "VSS")
    s.cap(*place(9, 2), "C2", p["ok_cap"], p["ok_cap"], "BIASOK", "VSS",
          "holds BIASOK down while VDD is below the thresholds and nothing drives it")

    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "PD"), ("out", "VBN"), ("out", "BIASOK")])
    s.write(os.path.join(HERE, "tutrix_bias.sch"))


def refswitch():
    s = Sheet(GENERATOR)
    p = REFSWITCH
    s.mos(*place(0, 0), "M1", "pfet_01v8", 0.84, 0.15, 1, "PDB", "PD", "VDD", "VDD")
    s.mos(*place(0, 1), "M2", "nfet_01v8", 0.42, 0.15, 1, "PDB", "PD", "VSS", "VSS")
    s.mos(*place(1, 0), "M3", "pfet_01v8", 4.0, 0.15, 2, "GATE", "PDB", "VDD", "VDD",
          "drives about 0.3 pF of switch gate")
    s.mos(*place(1, 1), "M4", "nfet_01v8", 2.0, 0.15, 1, "GATE", "PDB", "VSS", "VSS")
    s.mos(*place(2, 0), "M5", "pfet_01v8", p["switch_w"], 0.15, p["switch_nf"], "TOP", "GATE", "VREFP", "VDD",
          "under 50 ohm at ss, so the ladder drop stays below 0.1 LSB")
    s.ports([("inout", "VDD"), ("inout", "VSS"), ("inout", "VREFP"), ("inout", "TOP"), ("in", "PD")])
    s.write(os.path.join(HERE, "tutrix_refswitch.sch"))


def clock():
    s = Sheet(GENERATOR)
    p = CLOCK

    def inverter(index, column, a, y, wp, wn, l=0.15, note=None):
        s.mos(*place(column, 0), f"M{index}", "pfet_01v8", wp, l, 1 if wp < 4 else 2, y, a, "VDD", "VDD", note)
        s.mos(*place(column, 1), f"M{index + 1}", "nfet_01v8", wn, l, 1 if wn < 4 else 2, y, a, "VSS", "VSS")

    # PD clock gate
    inverter(1, 0, "PD", "PDB", 0.84, 0.42)
    s.mos(*place(1, 0), "M3", "pfet_01v8", 1.0, 0.15, 1, "CLKB", "CLK", "VDD", "VDD",
          "first gate after the pin, held by PD")
    s.mos(*place(2, 0), "M4", "pfet_01v8", 1.0, 0.15, 1, "CLKB", "PDB", "VDD", "VDD")
    s.mos(*place(1, 1), "M5", "nfet_01v8", 1.0, 0.15, 1, "CLKB", "CLK", "NANDMID", "VSS")
    s.mos(*place(2, 1), "M6", "nfet_01v8", 1.0, 0.15, 1, "NANDMID", "PDB", "VSS", "VSS")

    # latch clock buffer
    inverter(7, 3, "CLKB", "L1", 2.0, 1.0)
    inverter(9, 4, "L1", "L2", 6.0, 3.0)
    inverter(11, 5, "L2", "CLKL", 16.0, 8.0, note="drives 15 latch clocks and wire")

    # back-end clock delay
    inverter(13, 6, "CLKL", "D1", p["delay_w"], p["delay_w"], p["delay_l"], "long L sets most of the CLKD delay")
    inverter(15, 7, "D1", "D2", p["delay_w"], p["delay_w"], p["delay_l"])
    s.mos(*place(8, 0), "M17", "pfet_01v8", 1.68, 0.15, 1, "NORMID", "PD", "VDD", "VDD", "NOR with PD holds CLKD low")
    s.mos(*place(8, 1), "M18", "pfet_01v8", 1.68, 0.15, 1, "D3", "D2", "NORMID", "VDD")
    s.mos(*place(9, 1), "M19", "nfet_01v8", 0.42, 0.15, 1, "D3", "D2", "VSS", "VSS")
    s.mos(*place(10, 1), "M20", "nfet_01v8", 0.42, 0.15, 1, "D3", "PD", "VSS", "VSS")
    inverter(21, 11, "D3", "D4", 2.0, 1.0)
    inverter(23, 12, "D4", "CLKD", 6.0, 3.0, note="drives the back-end flip-flop clocks")

    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "CLK"), ("in", "PD"), ("out", "CLKL"), ("out", "CLKD")])
    s.write(os.path.join(HERE, "tutrix_clock.sch"))


if __name__ == "__main__":
    bias()
    refswitch()
    clock()
