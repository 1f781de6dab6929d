"""Analog area estimate"""

import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from nenuphar import area
from nenuphar.area import AreaError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "area_small.sp"

FIN_GATE_UM2 = 0.027 * 0.054                     # one fin under one gate
COLUMN_UM2 = 0.054 * 0.135                       # one gate pitch by half the row
MOM_FF_PER_UM2 = 3 * 8.854e-3 * 2.7 * 2 / 0.036   # three layers, t/s of 2 on a 36 nm pitch


def leaf(*lines, header=".subckt cell a b n=2"):
    return "\n".join([header, *lines, ".ends"]) + "\n"


def tally_of(tmp_path, text, name="cell"):
    path = tmp_path / "case.sp"
    path.write_text(text)
    return area.tally(area.read([path]), name)


# known answer
def test_small_netlist_known_answer():
    row = area.tally(area.read([CASE]), "area_top")
    print(row)
    assert row.devices == 3
    assert row.fins == 18                          # 12 by the override and 2 x 3
    assert row.fin_gates == 30                     # 12 fins under two gates, 6 under one
    assert row.columns == (4 * 2 + 2) + (2 + 2)    # columns of three fins, two breaks a device
    assert row.transistor_area * 1e12 == pytest.approx(14 * COLUMN_UM2, rel=1e-9)
    assert row.capacitance == pytest.approx(4e-15, rel=1e-12)
    assert row.gate_capacitance == pytest.approx(10e-15, rel=1e-12)
    gate_ff_per_um2 = 0.0368 / (COLUMN_UM2 / 3)
    assert row.capacitor_area * 1e12 == pytest.approx(4 / MOM_FF_PER_UM2 + 10 / gate_ff_per_um2, rel=1e-3)
    assert row.resistor_area * 1e12 == pytest.approx(1000 * 0.020 * 0.054, rel=1e-9)


def test_constants_as_stated():
    assert area.OVERHEAD == pytest.approx(5 / 3, rel=1e-9)
    assert area.BREAK_COLUMNS == 2
    assert area.COLUMN * 1e12 == pytest.approx(COLUMN_UM2, rel=1e-12)
    assert area.MOM_DENSITY * 1e3 == pytest.approx(3.984, rel=1e-3)
    assert area.FIN_PITCH * area.GATE_PITCH * 1e12 == pytest.approx(FIN_GATE_UM2, rel=1e-12)


def test_fingers_and_multiplier_count_as_fins(tmp_path):
    row = tally_of(tmp_path, leaf("N1 a b a b nmos_rvt l=20n nfin=2 nf=3", "N2 a b a b nmos_rvt l=60n nfin=1 m=2"))
    assert (row.devices, row.fins, row.fin_gates) == (3, 8, 12)
    assert row.columns == (2 + 2) + (1 * 3 + 2)


def test_default_used_without_override(tmp_path):
    text = leaf("N1 a b a b pmos_rvt l=20n nfin={n}") + leaf("X1 a b cell", header=".subckt top a b")
    assert tally_of(tmp_path, text, "top").fins == 2


def test_defaults_apply_to_a_subcircuit_on_its_own():
    assert area.tally(area.read([CASE]), "area_leaf").fins == 6 + 6


def test_override_from_the_parent_scope(tmp_path):
    text = (leaf("N1 a b a b pmos_rvt l=20n nfin={n}") + leaf("X1 a b cell n={2*k}", header=".subckt mid a b k=3")
            + leaf("X1 a b mid k=4", header=".subckt top a b"))
    assert tally_of(tmp_path, text, "top").fins == 8


def test_wire_loads_take_no_area(tmp_path):
    row = tally_of(tmp_path, leaf("C1 a b {cwire}", "C2 a b {2*cwire}", "C3 a b 1p"))
    assert row.capacitance == pytest.approx(1e-12, rel=1e-12)


# garbled input
@pytest.mark.parametrize("line", [
    "N1 a b a b nmos_rvt l=20n",                     # no nfin
    "N1 a b a b nmos_rvt nfin=2",                    # no l
    "N1 a b a nmos_rvt l=20n nfin=2",                # three nodes
    "N1 a b a b nmos_rvt l=20n nfin=two",            # not a number
    "N1 a b a b nmos_rvt l=20n nfin={missing}",      # unresolved parameter
    "N1 a b a b nmos_rvt l=20n nfin={cwire}",        # wire load as fins
    "N1 a b a b nmos_rvt l=20n nfin={2*}",           # broken expression
    "N1 a b a b nmos_rvt l=20n nfin=0",              # no fins
    "N1 a b a b nokit_fet l=20n nfin=2",             # not a kit model
    "N1 a b a b nmos_rvt l=20n nfin=2 m",            # bare word among parameters
    "C1 a b",                                        # capacitor without a value
    "C1 a b {1p*nokit}",                             # unresolved passive scaling
    "R1 a b {cwire}",                                # wire load as a resistor
    "L1 a b 1n",                                     # element not covered
    "X1 a b nokit_cell",                             # missing subcircuit
    "X1 a cell",                                     # port count
    "X1 a b cell nsource=3",                         # parameter the subcircuit lacks
])
def test_garbled_line_fails(tmp_path, line):
    text = leaf("N1 a b a b nmos_rvt l=20n nfin={n}") + leaf(line, header=".subckt top a b")
    with pytest.raises(AreaError):
        tally_of(tmp_path, text, "top")


@pytest.mark.parametrize("text", [
    ".subckt cell a b\nN1 a b a b nmos_rvt l=20n nfin=1\n",                      # no .ends
    "N1 a b a b nmos_rvt l=20n nfin=1\n",                                        # outside a subcircuit
    leaf("N1 a b a b nmos_rvt l=20n nfin=1") * 2,                                # defined twice
    leaf("X1 a b cell"),                                                         # instances itself
])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(AreaError):
        tally_of(tmp_path, text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(AreaError):
        area.read([tmp_path / "nokit.sp"])


def test_top_without_every_block_fails(tmp_path):
    for name in area.BLOCKS + (area.TOP,):
        (tmp_path / f"{name}.sp").write_text((ROOT / "analog" / f"{name}.sp").read_text())
    top = tmp_path / f"{area.TOP}.sp"
    top.write_text(re.sub(r"^Xbuf .*$", "", top.read_text(), flags=re.M))
    with pytest.raises(AreaError):
        area.estimate(tmp_path)


def test_missing_block_file_fails(tmp_path):
    (tmp_path / f"{area.TOP}.sp").write_text((ROOT / "analog" / f"{area.TOP}.sp").read_text())
    with pytest.raises(AreaError):
        area.estimate(tmp_path)


# the schematics
@pytest.fixture(scope="module")
def rows():
    return area.estimate()


def test_clock_buffer_by_hand(rows):
    row = rows["clkbuf"]
    assert (row.devices, row.fins, row.fin_gates) == (8, 160, 160)
    assert row.columns == 2 * (1 + 2 + 6 + 18) + 8 * 2
    assert row.transistor_area * 1e12 == pytest.approx(70 * COLUMN_UM2, rel=1e-9)
    assert row.capacitance == 0 and row.resistance == 0


def test_ring_by_hand(rows):
    row = rows["dco_ring"]
    stages = 6 * 576 * 2 + 2304 * 2                             # 40 nm devices, two gates each
    rest = 4 + 2 * (4 + 16 + 64 + 256) + (6 + 12 + 12 + 12)    # clamp, enable buffer, restorer
    banks = 3 * (4 + 8 + 16 + 32 + 64 + 128 + 6 * 2)            # switches and 40 nm pull-ups
    assert row.fins == 6 * 576 + 2304 + 4 + 680 + 42 + 3 * 258
    assert row.fin_gates == stages + rest + banks
    assert row.capacitance == pytest.approx(3 * 170.1e-15, rel=1e-9)


def test_dac_passives_by_hand(rows):
    row = rows["dco_dac"]
    assert row.devices == 26 + 10 * 9
    assert row.fins == 9490
    assert row.capacitance == 0
    assert row.gate_capacitance == pytest.approx(155e-12, rel=1e-9)
    ohms = 9e3 + 51.5e3 + 50e3 + 35.6e3 + 10e3 + 3.56e3 + 62.5 + 2e6 + 900 + 5.15e3
    assert row.resistance == pytest.approx(ohms, rel=1e-9)


def test_top_is_the_sum_of_blocks_and_its_own_lines(rows):
    total = rows[area.TOP]
    parts = [rows[name] for name in area.BLOCKS] + [rows["top level"]]
    for attribute in ("devices", "fins", "fin_gates", "capacitance", "gate_capacitance", "resistance", "area"):
        assert getattr(total, attribute) == pytest.approx(sum(getattr(part, attribute) for part in parts), rel=1e-12)
    assert all(rows[name].fins > 0 and rows[name].area > 0 for name in area.BLOCKS)


def test_committed_table_is_current(rows):
    committed = (ROOT / "doc" / "analog_area.rst").read_text()
    assert committed == area.rst(rows), "run python3 -m nenuphar.area --rst doc/analog_area.rst"
    head = committed.splitlines()[:3]
    assert "nenuphar/area.py" in head[0] and "estimate" in " ".join(head)


def test_command_line_prints_the_table(tmp_path):
    out = tmp_path / "area.rst"
    result = subprocess.run([sys.executable, "-m", "nenuphar.area", "--rst", str(out)], cwd=ROOT,
                            capture_output=True, text=True, check=True)
    print(result.stdout)
    assert re.search(r"^pll_analog\s+\d+\s+\d+", result.stdout, re.M)
    assert out.read_text().startswith(".. Generated by nenuphar/area.py")


def test_command_line_fails_on_a_garbled_block(tmp_path):
    for name in area.BLOCKS + (area.TOP,):
        (tmp_path / f"{name}.sp").write_text((ROOT / "analog" / f"{name}.sp").read_text())
    (tmp_path / "clkbuf.sp").write_text((tmp_path / "clkbuf.sp").read_text().replace("nfin=54", "nfin={nokit}"))
    result = subprocess.run([sys.executable, "-m", "nenuphar.area", "--analog", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "nokit" in result.stderr


# constants against the kit's files
def kit_file(name):
    path = Path(os.path.expandvars(name))
    assert path.is_file(), f"the kit file is missing: {path}"
    return path.read_text()


def cell_ratio(cell):
    lef = kit_file(area.CELL_LEF)
    size = re.search(rf"^MACRO {cell}\n(?:(?!^END).*\n)*?\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", lef, re.M)
    assert size, f"no SIZE for {cell} in the cell LEF"
    width, height = float(size.group(1)), float(size.group(2))
    cdl = kit_file(area.CELL_NETLIST)
    body = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", cdl, re.M | re.S)
    assert body, f"no {cell} in the CDL"
    fins = sum(int(value) for value in re.findall(r"nfin=(\d+)", body.group(0)))
    return width, height, fins


def test_cell_constants_match_the_kit():
    width, height, fins = cell_ratio(area.CELL)
    print(area.CELL, width, height, fins)
    assert width * 1e-6 == pytest.approx(area.CELL_WIDTH, rel=1e-9)
    assert height * 1e-6 == pytest.approx(area.CELL_HEIGHT, rel=1e-9)
    assert fins == 2 * area.COLUMN_FINS                # one gate over each device


def test_every_kit_inverter_footprint_by_the_columns(tmp_path):
    cells = re.findall(r"^MACRO (INVx\w+_ASAP7_75t_R)$", kit_file(area.CELL_LEF), re.M)
    assert len(cells) >= 10
    for cell in cells:
        width, height, fins = cell_ratio(cell)
        row = tally_of(tmp_path, leaf(f"N1 a b a b nmos_rvt l=20n nfin={fins // 2}",
                                      f"N2 a b a b pmos_rvt l=20n nfin={fins // 2}"))
        print(cell, width * height, row.transistor_area * 1e12)
        assert row.transistor_area * 1e12 == pytest.approx(width * height, rel=1e-9)


def test_thickness_and_sheet_match_the_extracted_cells():
    sheets, thicknesses = [], {}
    pattern = re.compile(r"^r\S+ \S+ \S+ (\S+) \$w=(\S+) \$l=(\S+) \$layer=(\S+) \$thickness=(\S+)")
    for line in kit_file(area.EXTRACTED).splitlines():
        match = pattern.match(line)
        if not match:
            continue
        ohms, width, length, layer, thickness = match.groups()
        if layer == "Gate_1" and float(length) > 0:
            sheets.append(float(ohms) * float(width) / float(length))
        thicknesses.setdefault(layer, set()).add(float(thickness))
    print(len(sheets), statistics.median(sheets), thicknesses.get("M1"), thicknesses.get("M2"))
    assert len(sheets) > 1000
    assert statistics.median(sheets) == pytest.approx(area.GATE_SHEET, rel=0.01)
    assert thicknesses["M1"] == thicknesses["M2"] == {area.METAL_THICKNESS}


def test_band_capacitors_are_fingers_and_dac_filters_gates(rows):
    ring = rows["dco_ring"]
    assert ring.capacitance == pytest.approx(3 * 170.1e-15, rel=1e-9)
    assert ring.gate_capacitance == 0
    assert rows["dco_dac"].capacitor_area > 20 * ring.capacitor_area
