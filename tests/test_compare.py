"""Tests of the compare bench's output-switch swap and loss."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lepvo.deck import DeckError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

PMOS_OUTPUT = """\
.subckt lepvo_output n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw vss
XMO out n4 n3 nwo sky130_fd_pr__pfet_01v8_lvt l=0.35 w=88 nf=8 ad=19.1 as=19.1 pd=135.9 ps=135.9
XMWA nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1
XC4 n4 clk4 sky130_fd_pr__cap_mim_m3_1 w=22.35 l=22.35 m=2
.ends lepvo_output
"""

NMOS_OUTPUT = """\
* Lepvo output stage, NMOS switch
.subckt lepvo_output_nmos n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw vss
* output switch
XMO n3 n3 out out sky130_fd_pr__nfet_01v8_lvt L=0.35 W=88 nf=8 ad=19.1 as=19.1 pd=135.9 ps=135.9
XMWA nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1
XC4 n4 clk4 sky130_fd_pr__cap_mim_m3_1 W=22.35 L=22.35 m=2
.ends lepvo_output_nmos
"""

SCHEMATIC = f"""\
.subckt lepvo_stage prev node next clk kclk pw nwp vss
XMS prev g node pw sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10
.ends lepvo_stage

{PMOS_OUTPUT}
.subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss
xo n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnwo vss lepvo_output
.ends lepvo_core
"""

MO_FINGERS = [
    "X3 out xo_n4 n3 nwo sky130_fd_pr__pfet_01v8_lvt ad=1.595 pd=11.29 as=3.19 ps=22.58 w=44 l=0.35",
    "X7 n3 xo_n4 out nwo sky130_fd_pr__pfet_01v8_lvt ad=3.19 pd=22.58 as=1.595 ps=11.29 w=44 l=0.35",
]
OTHER_LINES = [
    "X4 nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35",
    "X5 xo_n4 n3 n2 pwo sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20",
    "X6 n3 xo_n4 n5 nwo sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.35",
    "Cw136 n3 xo_n4 5.63816e-15",
]


def extracted(lines):
    body = "\n".join(lines)
    return f".subckt lepvo_core pu1 pd1 pu2 pd2 early2 ka1 ka2 out vin vss\n{body}\n.ends lepvo_core\n"


def test_schematic_swap_puts_the_nmos_body_under_the_pmos_name():
    print("swapping the output stage of a small schematic netlist")
    swapped = compare.swap_schematic(SCHEMATIC, NMOS_OUTPUT)
    assert "XMO n3 n3 out out sky130_fd_pr__nfet_01v8_lvt" in swapped
    assert "sky130_fd_pr__pfet_01v8_lvt l=0.35 w=88" not in swapped
    assert ".subckt lepvo_output n2 n3 n5 out clk1 clk2 clk4 nwo pwo dnw vss" in swapped
    assert "lepvo_output_nmos" not in swapped
    assert swapped.count(".ends lepvo_output\n") == 1
    assert "XMS prev g node pw" in swapped and "xo n2 n3 n5 out" in swapped


@pytest.mark.parametrize("old, new, match", [
    ("XMWA nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4", "XMWA nwo out n3 nwo sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1",
     "at xmwa"),
    ("W=88 nf=8", "W=40 nf=4", "w differs"),
    ("XMO n3 n3 out out", "XMO n3 n3 out n2", None),
    ("XMO n3 n3 out out", "XMO out n3 n3 out", "not a diode"),
    ("clk4 nwo pwo dnw vss\n", "clk4 nwo dnw vss\n", "ports"),
])
def test_schematic_swap_refuses_a_stale_nmos_cell(old, new, match):
    print(f"swapping with an NMOS cell where {old!r} became {new!r}")
    stale = NMOS_OUTPUT.replace(old, new)
    assert stale != NMOS_OUTPUT
    if match is None:
        # the diode's body is the cell's own choice, so a different body is still the same switch
        compare.swap_schematic(SCHEMATIC, stale)
        return
    with pytest.raises(DeckError, match=match):
        compare.swap_schematic(SCHEMATIC, stale)


def test_schematic_swap_needs_exactly_one_output_stage():
    with pytest.raises(DeckError, match="0 times"):
        compare.swap_schematic(SCHEMATIC.replace(PMOS_OUTPUT, ""), NMOS_OUTPUT)
    with pytest.raises(DeckError, match="2 times"):
        compare.swap_schematic(SCHEMATIC + PMOS_OUTPUT, NMOS_OUTPUT)


def test_extracted_swap_gives_nfet_diodes_with_the_areas_on_their_nets():
    print("swapping MO's two extracted fingers for nfet diodes")
    swapped, count = compare.swap_extracted(extracted(MO_FINGERS + OTHER_LINES), 88, 0.35)
    assert count == 2
    lines = swapped.splitlines()
    # X3 had its 3.19 um2 on n3 (its source), which becomes the nfet's drain
    assert ("X3 n3 n3 out out sky130_fd_pr__nfet_01v8_lvt ad=3.19 pd=22.58 as=1.595 ps=11.29 w=44 l=0.35"
            in lines)
    assert ("X7 n3 n3 out out sky130_fd_pr__nfet_01v8_lvt ad=3.19 pd=22.58 as=1.595 ps=11.29 w=44 l=0.35"
            in lines)
    for line in OTHER_LINES:
        assert line in lines
    assert "pfet_01v8_lvt" not in " ".join(line for line in lines if line.startswith(("X3", "X7")))


def test_extracted_swap_fails_without_mo():
    with pytest.raises(DeckError, match="no pfet with gate xo_n4"):
        compare.swap_extracted(extracted(OTHER_LINES), 88, 0.35)


@pytest.mark.parametrize("fingers", [MO_FINGERS[:1], MO_FINGERS + [MO_FINGERS[0].replace("X3 ", "X9 ")]])
def test_extracted_swap_fails_where_the_width_does_not_add_up(fingers):
    print(f"swapping {len(fingers)} fingers of 44 um against XMO's 88 um")
    with pytest.raises(DeckError, match=f"{len(fingers)} extracted devices add up to {44 * len(fingers)} um"):
        compare.swap_extracted(extracted(fingers + OTHER_LINES), 88, 0.35)


def test_extracted_swap_fails_on_another_length():
    with pytest.raises(DeckError, match="L=0.5"):
        compare.swap_extracted(extracted([line.replace("l=0.35", "l=0.5") for line in MO_FINGERS]), 88, 0.35)


def test_mo_size_reads_the_present_cell():
    width, length, fingers = compare.mo_size((ROOT / "cells" / "lepvo_output.spice").read_text())
    assert (width, length, fingers) == (88, 0.35, 8)


def test_present_nmos_cell_matches_the_present_output_stage():
    print("checking cells/lepvo_output_nmos.spice against cells/lepvo_output.spice")
    compare.check_nmos_cell(compare.deck.subckt((ROOT / "cells" / "lepvo_output.spice").read_text(), "lepvo_output"),
                            compare.deck.subckt((ROOT / "cells" / "lepvo_output_nmos.spice").read_text(),
                                                "lepvo_output_nmos"))


@pytest.mark.parametrize("vin, vout, stages, expected", [(0.6, 2.25, 3, 0.15), (0.6, 1.8, 3, 0.6), (0.5, 1.2, 2, 0.3)])
def test_loss_against_n_plus_one_vin(vin, vout, stages, expected):
    assert compare.loss(vin, vout, stages) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("slope", [2e3, -5e3, 0.0])
def test_drift_of_a_ramp(slope):
    time = np.linspace(0, 50e-6, 50001)
    vout = 1.8 + slope * (time - 45e-6) + 0.01 * np.sin(2 * np.pi * time / 200e-9)
    assert compare.drift(time, vout) == pytest.approx(slope * 1e-3, abs=0.01)
