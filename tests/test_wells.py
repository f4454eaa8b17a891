# ---------------------------------------------------------------------------
# test_wells.py  Isolated-well boxes against the layout and NMOS bodies
# ---------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAWN = ("jabot_stage2", "jabot_sense")
NMOS  = "sg13_hv_nmos"


def buried_layer_um(mag_text):
    """Width and height of the dnwell paint of a Magic cell, in um."""
    scale = 0.01
    match = re.search(r"^magscale (\d+) (\d+)$", mag_text, re.M)
    if match:
        scale = 0.01 * int(match.group(1)) / int(match.group(2))
    section = re.search(r"<< dnwell >>\n((?:rect .*\n)+)", mag_text)
    if section is None:
        raise ValueError("no dnwell in the cell")
    boxes = [list(map(int, line.split()[1:]))
             for line in section.group(1).splitlines()]
    x1 = min(b[0] for b in boxes)
    y1 = min(b[1] for b in boxes)
    x2 = max(b[2] for b in boxes)
    y2 = max(b[3] for b in boxes)
    return (x2 - x1) * scale, (y2 - y1) * scale


def isolbox_um(spice_text, cell):
    """w and l of the isolbox that stands for a cell's well, in um."""
    name = "xwell_" + cell.removeprefix("jabot_")
    match = re.search(rf"^{name}\s.*\bisolbox\s+l=([\d.]+)u\s+w=([\d.]+)u", spice_text, re.M)
    if match is None:
        raise ValueError(f"no isolbox {name}")
    return float(match.group(2)), float(match.group(1))


def nmos_bodies(netlist_text):
    """Nets that hold the body of an sg13_hv NMOS in a netlisted cell."""
    bodies = set()
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].upper().startswith("X") and words[5] == NMOS:
            bodies.add(words[4])
    return bodies


def isolbox_wells(spice_text, subcircuit):
    """Nets of the isolated p-wells that a subcircuit of isolbox devices holds."""
    match = re.search(rf"^\.subckt {subcircuit}\b.*?^\.ends", spice_text, re.M | re.S)
    if match is None:
        raise ValueError(f"no subcircuit {subcircuit}")
    return {line.split()[1] for line in match.group(0).splitlines()
            if re.search(r"\bisolbox\b", line)}


def test_nmos_bodies_known_netlist():
    text = "XA D G S VSS sg13_hv_nmos w=1u l=1u\nXB D G S AGND sg13_hv_nmos w=1u\nXC D G S VDD sg13_hv_pmos w=1u\n"
    assert nmos_bodies(text) == {"VSS", "AGND"}


def test_isolbox_wells_known_subcircuit():
    text = ".subckt w VDD VSS SUB AGND\nx1 VSS VDD SUB isolbox l=1u w=1u\nx2 AGND VDD SUB isolbox l=1u w=1u\n.ends w\n"
    assert isolbox_wells(text, "w") == {"VSS", "AGND"}


def test_feedback_wells_hold_every_nmos_body():
    bodies = nmos_bodies((ROOT / "build" / "xschem" / "jabot_feedback.spice").read_text())
    wells = isolbox_wells((ROOT / "spice" / "jabot.spice").read_text(), "jabot_feedback_well")
    assert bodies == {"VSS", "AGND"}
    assert bodies <= wells


def test_buried_layer_known_box():
    text = "magic\nmagscale 1 2\n<< dnwell >>\nrect 0 0 2000 1000\nrect 1000 0 3000 400\n<< end >>\n"
    assert buried_layer_um(text) == pytest.approx((15.0, 5.0))


def test_buried_layer_missing():
    with pytest.raises(ValueError):
        buried_layer_um("magic\n<< nwell >>\nrect 0 0 1 1\n")


def test_isolbox_missing():
    with pytest.raises(ValueError):
        isolbox_um("xwell_bias VSS VDD SUB isolbox l=3u w=3u\n", "jabot_stage2")


@pytest.mark.parametrize("cell", DRAWN)
def test_isolbox_matches_layout(cell):
    mag = ROOT / "build" / "layout" / f"{cell}.mag"
    drawn = buried_layer_um(mag.read_text())
    netlist = isolbox_um((ROOT / "spice" / "jabot_amp.spice").read_text(), cell)
    assert netlist == pytest.approx(drawn, abs=0.5)
