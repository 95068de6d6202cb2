"""Writes the slice's leaf schematics: segment, preamplifier, latch, post-amplifier."""
import os

from sheet import Sheet

HERE = os.path.dirname(os.path.abspath(__file__))

P = dict(
    seg_w="2p85", seg_l=3.14,
    pair_w=20.0, pair_l=0.8, pair_nf=4,
    load_w="1p41", load_l=21.52,
    head_w=4.0,
    tail_nf=4, sw_w=10.0, sw_nf=2,
    tgn_w=1.0, tgp_w=2.0,
    lin_w=2.0, lin_l=0.3,
    xn_w=2.0, xp_w=1.0, pre_w=1.0, eq_w=1.0, tail_w=4.0,
)


def segment():
    s = Sheet("slice_cells.py")
    s.res(0, 0, "R1", P["seg_w"], P["seg_l"], "HI", "LO", "VSS",
          "500 ohm: about 115 ohm of contact heads and 385 ohm of body at 2.85 um")
    s.ports([("inout", "LO"), ("inout", "HI"), ("inout", "VSS")])
    s.write(os.path.join(HERE, "tutrix_segment.sch"))


def preamp():
    s = Sheet("slice_cells.py")
    nf = int(P["pair_nf"])
    s.mos(0, 0, "M1", "nfet_01v8_lvt", P["pair_w"], P["pair_l"], nf, "OUTN", "IN", "TAIL", "VSS",
          "16 um2 a device for 2 mV of pair offset")
    s.mos(300, 0, "M2", "nfet_01v8_lvt", P["pair_w"], P["pair_l"], nf, "OUTP", "REF", "TAIL", "VSS")
    s.mos(150, 200, "M3", "nfet_01v8", 20.0, 0.5, int(P["tail_nf"]), "TAIL", "VBN", "SINK", "VSS",
          "ten times the bias diode, 100 uA")
    s.mos(150, 400, "M4", "nfet_01v8", P["sw_w"], 0.15, int(P["sw_nf"]), "SINK", "BYPB", "VSS", "VSS",
          "tail switch, about 10 mV at 100 uA")
    s.res(0, -250, "R1A", P["load_w"], P["load_l"], "HEADN", "MIDN", "VSS",
          "two halves in series, 10.4 kohm, 1.41 um wide for 1 mV of offset")
    s.res(0, -150, "R1B", P["load_w"], P["load_l"], "MIDN", "OUTN", "VSS",
          "halves for the interdigitated layout, the second head's 255 ohm taken off the length")
    s.res(300, -250, "R2A", P["load_w"], P["load_l"], "HEADP", "MIDP", "VSS")
    s.res(300, -150, "R2B", P["load_w"], P["load_l"], "MIDP", "OUTP", "VSS")
    s.mos(0, -450, "M5", "pfet_01v8", P["head_w"], 0.15, 1, "HEADN", "BYP", "VDD", "VDD",
          "own header per load, so the outputs never join in bypass")
    s.mos(300, -450, "M6", "pfet_01v8", P["head_w"], 0.15, 1, "HEADP", "BYP", "VDD", "VDD")
    s.mos(700, -200, "M7", "nfet_01v8_lvt", P["tgn_w"], 0.15, 1, "IN", "BYP", "OUTP", "VSS",
          "bypass gates, lvt for 1.1 V at ss and 1.62 V")
    s.mos(700, 0, "M8", "pfet_01v8_lvt", P["tgp_w"], 0.35, 1, "OUTP", "BYPB", "IN", "VDD")
    s.mos(1000, -200, "M9", "nfet_01v8_lvt", P["tgn_w"], 0.15, 1, "REF", "BYP", "OUTN", "VSS")
    s.mos(1000, 0, "M10", "pfet_01v8_lvt", P["tgp_w"], 0.35, 1, "OUTN", "BYPB", "REF", "VDD")
    s.mos(700, 300, "M11", "pfet_01v8", 0.84, 0.15, 1, "BYPB", "BYP", "VDD", "VDD")
    s.mos(700, 500, "M12", "nfet_01v8", 0.42, 0.15, 1, "BYPB", "BYP", "VSS", "VSS")
    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "IN"), ("in", "REF"), ("in", "VBN"), ("in", "BYP"),
             ("out", "OUTP"), ("out", "OUTN")])
    s.write(os.path.join(HERE, "tutrix_preamp.sch"))


def latch():
    s = Sheet("slice_cells.py")
    w, l = P["lin_w"], P["lin_l"]
    s.mos(0, 0, "M1", "nfet_01v8", w, l, 1, "SN", "INP", "TAIL", "VSS", "linear-region inputs, crossed as a quad")
    s.mos(200, 0, "M2", "nfet_01v8", w, l, 1, "SP", "INN", "TAIL", "VSS")
    s.mos(400, 0, "M3", "nfet_01v8", w, l, 1, "SP", "INN", "TAIL", "VSS")
    s.mos(600, 0, "M4", "nfet_01v8", w, l, 1, "SN", "INP", "TAIL", "VSS")
    s.mos(100, -250, "M5", "nfet_01v8", P["xn_w"], 0.15, 1, "OUTP", "OUTN", "SP", "VSS", "regenerative pair")
    s.mos(500, -250, "M6", "nfet_01v8", P["xn_w"], 0.15, 1, "OUTN", "OUTP", "SN", "VSS")
    s.mos(100, -500, "M9", "pfet_01v8", P["xp_w"], 0.15, 1, "OUTP", "OUTN", "VDD", "VDD")
    s.mos(500, -500, "M10", "pfet_01v8", P["xp_w"], 0.15, 1, "OUTN", "OUTP", "VDD", "VDD")
    s.mos(-200, -500, "M7", "pfet_01v8", P["pre_w"], 0.15, 1, "OUTP", "CLK", "VDD", "VDD", "precharge")
    s.mos(800, -500, "M8", "pfet_01v8", P["pre_w"], 0.15, 1, "OUTN", "CLK", "VDD", "VDD")
    s.mos(300, -700, "M12", "pfet_01v8", P["eq_w"], 0.15, 1, "OUTN", "CLK", "OUTP", "VDD", "equalization")
    s.mos(300, 250, "M11", "nfet_01v8", P["tail_w"], 0.15, 1, "TAIL", "CLK", "VSS", "VSS", "clocked tail")
    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "CLK"), ("in", "INP"), ("in", "INN"),
             ("out", "OUTP"), ("out", "OUTN")])
    s.write(os.path.join(HERE, "tutrix_latch.sch"))


def postamp():
    s = Sheet("slice_cells.py")
    def inv(x, name, a, y, wn, wp):
        s.mos(x, 0, name + "N", "nfet_01v8", wn, 0.15, 1, y, a, "VSS", "VSS")
        s.mos(x, -200, name + "P", "pfet_01v8", wp, 0.15, 1, y, a, "VDD", "VDD")
    inv(0, "M1", "INP", "RN1", 0.42, 0.42)
    inv(200, "M3", "RN1", "RB", 0.84, 1.26)
    inv(400, "M5", "INN", "SN1", 0.42, 0.42)
    inv(600, "M7", "SN1", "SB", 0.84, 1.26)
    s.note(0, -300, "first inverters small and alike on both latch outputs")
    # NAND2: Q = not(SB and QB)
    s.mos(800, -200, "M9", "pfet_01v8", 1.0, 0.15, 1, "Q", "SB", "VDD", "VDD")
    s.mos(1000, -200, "M10", "pfet_01v8", 1.0, 0.15, 1, "Q", "QB", "VDD", "VDD")
    s.mos(900, 0, "M11", "nfet_01v8", 1.0, 0.15, 1, "Q", "SB", "X1", "VSS")
    s.mos(900, 200, "M12", "nfet_01v8", 1.0, 0.15, 1, "X1", "QB", "VSS", "VSS")
    # NAND3: QB = not(RB and Q and PDB)
    s.mos(1200, -200, "M13", "pfet_01v8", 0.84, 0.15, 1, "QB", "RB", "VDD", "VDD")
    s.mos(1400, -200, "M14", "pfet_01v8", 0.84, 0.15, 1, "QB", "Q", "VDD", "VDD")
    s.mos(1600, -200, "M15", "pfet_01v8", 0.84, 0.15, 1, "QB", "PDB", "VDD", "VDD")
    s.mos(1300, 0, "M16", "nfet_01v8", 1.26, 0.15, 1, "QB", "RB", "X2", "VSS", "PDB low forces QB high, so Q = 0")
    s.mos(1300, 200, "M17", "nfet_01v8", 1.26, 0.15, 1, "X2", "Q", "X3", "VSS")
    s.mos(1300, 400, "M18", "nfet_01v8", 1.26, 0.15, 1, "X3", "PDB", "VSS", "VSS")
    s.ports([("inout", "VDD"), ("inout", "VSS"), ("in", "PDB"), ("in", "INP"), ("in", "INN"), ("out", "Q")])
    s.write(os.path.join(HERE, "tutrix_postamp.sch"))


if __name__ == "__main__":
    segment()
    preamp()
    latch()
    postamp()
