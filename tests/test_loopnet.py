#------------------------------------------------------------------------------
# test_loopnet.py
# Loop-break netlist derived from the core
#------------------------------------------------------------------------------
import pytest

from nanobias import loopnet


def test_committed_netlist_is_fresh():
    assert loopnet.OUTPUT.read_text() == loopnet.generate()


def test_only_the_loop_gates_move():
    core = loopnet.subckt(loopnet.CORE.read_text(), "nanobias_core").splitlines()
    split = loopnet.split_core("\n".join(core)).splitlines()
    changed = [(old.split()[0], new.split()[2]) for old, new in zip(core[1:-1], split[1:-1]) if old != new]
    assert sorted(changed) == sorted([(f"XM2_{index}", "vn1b") for index in range(8)] + [("XMP3", "vpcb")])


def test_missing_break_device_fails():
    core = loopnet.subckt(loopnet.CORE.read_text(), "nanobias_core")
    with pytest.raises(ValueError, match="XMP3"):
        loopnet.split_core(core.replace("XMP3 ", "XMQ3 "))


def test_wrong_gate_fails():
    core = loopnet.subckt(loopnet.CORE.read_text(), "nanobias_core")
    garbled = "\n".join(line.replace(" vn1 ", " vn2 ", 1) if line.startswith("XM2_3") else line
                        for line in core.splitlines())
    with pytest.raises(ValueError, match="XM2_3"):
        loopnet.split_core(garbled)
