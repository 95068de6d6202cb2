import pytest

from tutrix import biasloop
from tutrix.slicebench import BenchError

CELL = """.subckt tutrix_bias VDD VSS PD VBN BIASOK
XM1 A1 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=8
+ nf=1 m=1
XM2 A2 VP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 m=1
XM3 NG NG VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 m=1
XM4 VP NG NR VSS sky130_fd_pr__nfet_01v8 l=1 w=8 nf=2 m=1
XR1 VSS NR VSS sky130_fd_pr__res_high_po_1p41 l=41.35 mult=1 m=1
.ends
"""


def log(current=8.3357e-6, intact=8.3357e-6, ok=1.8, supply=1.8, real=0.574634, imaginary=-1.03e-5, peak=0.574634):
    return (f"operating {current:.6g} {intact:.6g} {ok:.6g} {supply:.6g}\n"
            f"low_re = {real:.6e}\n"
            f"loop {real:.6g} {imaginary:.6g} {peak:.6g}\n")


def test_break_moves_one_gate():
    netlist = "* cells\n" + CELL.replace("tutrix_bias", "tutrix_other") + CELL
    broken = biasloop.break_loop(biasloop.subcircuit(netlist, "tutrix_bias")).splitlines()
    assert broken[0] == ".subckt tutrix_bias_loop VDD VSS PD VBN BIASOK VP VPX"
    assert broken[1] == "XM1 A1 VPX VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=8 nf=1 m=1"
    assert broken[2].startswith("XM2 A2 VP VDD VDD ")
    assert broken[-1] == ".ends tutrix_bias_loop"
    assert len(broken) == len(CELL.splitlines()) - 1


def test_break_refuses_a_wrong_cell():
    with pytest.raises(BenchError, match="no gate on VP"):
        biasloop.break_loop(CELL.replace("XM1 A1 VP ", "XM1 A1 NG "))
    with pytest.raises(BenchError, match="0 devices"):
        biasloop.break_loop(CELL.replace("XM1 ", "XM9 "))
    with pytest.raises(BenchError, match="2 devices"):
        biasloop.break_loop(CELL.replace("XM2 ", "XM1 "))
    with pytest.raises(BenchError, match="port named"):
        biasloop.break_loop(CELL.replace("BIASOK\n", "BIASOK VP\n", 1))
    with pytest.raises(BenchError, match="not in the netlist"):
        biasloop.subcircuit(CELL.replace(".ends", ""), "tutrix_bias")


def test_known_loop_gain():
    text = log()
    assert biasloop.operating_point(text) == pytest.approx(8.3357e-6)
    gain, phase, peak = biasloop.loop_gain(text)
    assert gain == pytest.approx(0.574634)
    assert phase == pytest.approx(-1.03e-3, abs=1e-4)
    assert peak == pytest.approx(0.574634)


def test_negative_feedback_reads_half_a_turn():
    gain, phase, _ = biasloop.loop_gain(log(real=-0.5, imaginary=0.0, peak=0.5))
    assert gain == -0.5
    assert phase == pytest.approx(180)


def test_stopped_or_changed_reference_raises():
    with pytest.raises(BenchError, match="not running"):
        biasloop.operating_point(log(ok=0.02))
    with pytest.raises(BenchError, match="carries"):
        biasloop.operating_point(log(current=-1e-12, intact=-1e-12))
    with pytest.raises(BenchError, match="against the cell"):
        biasloop.operating_point(log(current=8.5e-6))


def test_swapped_or_garbled_log_raises():
    # ok and current swapped: 1.8 V read as the current and 8 uA as BIASOK
    with pytest.raises(BenchError, match="not running"):
        biasloop.operating_point("operating 1.8 1.8 8.3357e-06 1.8\n")
    with pytest.raises(BenchError, match="below its low-frequency"):
        biasloop.loop_gain(log(peak=0.3))
    with pytest.raises(BenchError, match="no single loop"):
        biasloop.loop_gain(log() + log())
    with pytest.raises(BenchError, match="no single loop"):
        biasloop.loop_gain(log().replace("loop 0.574634", "loop x"))
    with pytest.raises(BenchError, match="no single operating"):
        biasloop.operating_point("")
