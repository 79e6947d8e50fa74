#------------------------------------------------------------------------------
# test_noise_resistors.py
# Noise resistors of the noise bench match the core
#------------------------------------------------------------------------------
from pathlib import Path

from nanobias import loopnet

NOISE = Path(__file__).resolve().parent.parent / "benches" / "noise.sp"


def segments(core):
    """Node pairs of every res_xhigh_po segment of the core."""
    pairs = set()
    for line in core.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[4].startswith("sky130_fd_pr__res_xhigh_po"):
            pairs.add(tuple("0" if node == "vss" else f"x1.xcore.{node}" for node in fields[1:3]))
    return pairs


def test_every_segment_has_its_noise_resistor():
    core = loopnet.subckt(loopnet.CORE.read_text(), "nanobias_core")
    noise = {tuple(line.split()[1:3]) for line in NOISE.read_text().splitlines() if line.startswith("Rnoise")}
    assert len(segments(core)) == 31
    assert noise == segments(core)
