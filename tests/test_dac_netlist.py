"""Fine DAC copies with threshold offsets, opened outputs and code sweeps"""

import re
from pathlib import Path

import numpy as np
import pytest

from nenuphar import dac, spice

ROOT = Path(__file__).resolve().parent.parent

BIT = """.subckt dco_dac_bit vdd vss vbp fine sum nsource=1 nswitch=1
Nsource d vbp vdd vdd pmos_rvt l=40n nfin={nsource}
Nswitch d fineb sum vdd pmos_rvt l=20n nfin={nswitch}
Npi fineb fine vdd vdd pmos_rvt l=20n nfin=1
Nni fineb fine vss vss nmos_rvt l=20n nfin=1
Cd d vss {cwire}
.ends dco_dac_bit
"""


def small_dac(extra="", bits=range(10)):
    lines = [".subckt dco_dac vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring",
             "Nref vref vref vdd vdd pmos_rvt l=40n nfin=32",
             "Rref vref vss {60k*rscale}",
             "Nbias sum vbp vdd vdd pmos_rvt l=40n nfin=5120"]
    lines += [f"X{bit} vdd vss vbp fine{bit} sum dco_dac_bit nsource={2 ** bit}" for bit in bits]
    lines += ["Nen sum enb vring vdd pmos_rvt l=20n nfin=576", "Csum sum vss {cwire}"]
    if extra:
        lines.append(extra)
    return BIT + "\n".join(lines) + "\n.ends dco_dac\n"


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(small_dac())
    return dac.Netlist(path)


# devices and their sigma
def test_devices_in_order_with_their_fins(netlist):
    assert len(netlist.devices) == 3 + 4 * 10
    assert [device.path for device in netlist.devices[:3]] == ["nref", "nbias", "x0.nsource"]
    assert netlist.devices[-1].path == "nen"
    top = [device for device in netlist.devices if device.path == "x9.nsource"][0]
    assert top.nfin == 512 and top.length == pytest.approx(40e-9)


@pytest.mark.parametrize("path, sigma", [
    ("x0.npi", 12e-3),                          # minimum device
    ("x0.nsource", 12e-3 / 2 ** 0.5),           # 1 fin at 40 nm
    ("x9.nsource", 12e-3 / 1024 ** 0.5),        # 512 fins at 40 nm
    ("nbias", 12e-3 / 10240 ** 0.5),
    ("nen", 12e-3 / 576 ** 0.5),
])
def test_sigma_scales_with_area(netlist, path, sigma):
    device = [item for item in netlist.devices if item.path == path][0]
    assert device.sigma == pytest.approx(sigma, rel=1e-12)


def test_offsets_are_fixed_by_seed(netlist):
    first, again, other = netlist.offsets(3), netlist.offsets(3), netlist.offsets(4)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    normals = np.random.default_rng(3).standard_normal(len(netlist.devices))
    assert first == pytest.approx(normals * [device.sigma for device in netlist.devices], rel=1e-12)
    assert not np.any(netlist.offsets(None))


# opened copy
def test_copy_opens_each_bit_and_the_bias(netlist, tmp_path):
    offsets = netlist.offsets(1)
    text = netlist.write(tmp_path / "copy.sp", offsets).read_text()
    assert netlist.groups["x9"] == "bit9" and netlist.groups["nbias"] == "bias"
    header = re.search(r"^\.subckt dco_dac_open (.*)$", text, re.M).group(1).split()
    assert header[:14] == ["vdd", "vss", "en"] + [f"fine{bit}" for bit in range(10)] + ["vring"]
    assert header[14:] == ["sum"] + [f"out_{element}" for element in netlist.groups]
    assert re.search(r"^X9 vdd vss vbp fine9 out_x9 dco_dac_bit__x9 nsource=512$", text, re.M)
    assert re.search(r"^Nbias out_nbias vbp vdd vdd ", text, re.M)
    assert re.search(r"^Nen sum enb vring ", text, re.M)
    written = [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]
    assert sorted(written) == pytest.approx(sorted(offsets), rel=1e-5)
    index = [device.path for device in netlist.devices].index("x9.nsource")
    copy = re.search(r"^\.subckt dco_dac_bit__x9 .*?^\.ends", text, re.M | re.S).group(0)
    found = float(re.search(r"^Nsource .* delvtrand=(\S+)$", copy, re.M).group(1))
    assert found == pytest.approx(offsets[index], rel=1e-5)


def test_planted_growth_goes_to_the_copy_only(netlist, tmp_path):
    text = netlist.write(tmp_path / "copy.sp", netlist.offsets(None), grow={"X9": ("nsource", 0.1)}).read_text()
    assert re.search(r"^X9 .* nsource=512\.1$", text, re.M)
    assert netlist.parameter("x9", "nsource") == 512
    with pytest.raises(SystemExit):
        netlist.write(tmp_path / "copy.sp", netlist.offsets(None), grow={"x12": ("nsource", 0.1)})


def test_project_dac_has_ten_bits_and_a_bias():
    found = dac.Netlist(ROOT / "analog" / "dco_dac.sp")
    assert sorted(found.groups.values()) == sorted([f"bit{bit}" for bit in range(10)] + ["bias"])
    assert found.top_bit() == "x9"
    assert [found.parameter(f"x{bit}", "nsource") for bit in range(10)] == [2 * 2 ** bit for bit in range(10)]


@pytest.mark.parametrize("text", [
    small_dac(bits=range(9)),
    small_dac(extra="Rleak sum vss 1meg"),
    small_dac(extra="Nextra sum vbp vdd vdd pmos_rvt l=40n"),
    small_dac().replace("nfin={nsource}", "nfin={count}"),
    small_dac().replace(".subckt dco_dac vdd", ".subckt dco_dac_other vdd"),
])
def test_unexpected_netlist_fails(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(SystemExit):
        dac.Netlist(path)


def test_wrong_number_of_offsets_fails(netlist, tmp_path):
    with pytest.raises(ValueError):
        netlist.write(tmp_path / "copy.sp", np.zeros(len(netlist.devices) - 1))


# numbers
@pytest.mark.parametrize("text, value", [("40n", 40e-9), ("1.5e-16", 1.5e-16), ("2meg", 2e6), ("60k", 6e4),
                                         ("100p", 1e-10), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert dac.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n40", "{x}", "1..2"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        dac.spice_number(text)


# code sweep
def test_sources_walk_through_the_codes():
    lines = dac.state_sources(0.7, dac.CODES)
    top = [line for line in lines if line.startswith("Bfine9 ")][0]
    low = [line for line in lines if line.startswith("Bfine0 ")][0]
    assert top.endswith("pwl(v(ctl), 0, 0, 1, 0.7, 2, 0.7, 3, 0)")
    assert low.endswith("pwl(v(ctl), 0, 0, 1, 0.7, 2, 0, 3, 0.7)")
    single = [line for line in dac.state_sources(0.7, (1023,)) if line.startswith("Bfine3 ")][0]
    assert single.endswith("pwl(v(ctl), 0, 0, 1, 0)")


def sweep_data(netlist, codes, stop=None):
    sweep = np.round(np.arange(0, len(codes) - 1 + 1e-9, dac.SWEEP_STEP), 9)
    if stop is not None:
        sweep = sweep[sweep <= stop]
    data = {"v-sweep": sweep, "i(vvring)": 1e-3 + sweep * 1e-6}
    for element, group in netlist.groups.items():
        scale = 2.0 ** int(group[3:]) if group.startswith("bit") else 5000.0
        data[f"i(vm_{element})"] = 2e-7 * scale * (1 + 0.001 * sweep)
    return data


def test_state_currents_known_answer(netlist):
    states = dac.state_currents(sweep_data(netlist, dac.CODES), netlist, dac.CODES)
    assert states[1023]["bit9"] == pytest.approx(512 * 2e-7)
    assert states[0]["bit9"] == pytest.approx(512 * 2e-7 * 1.001)
    assert states[512]["ring"] == pytest.approx(1e-3 + 3e-6)
    lsb = 2e-7
    assert dac.carry_direct(states, lsb) == pytest.approx(1e-6 / lsb)


def test_sweep_that_stopped_short_fails(netlist):
    with pytest.raises(spice.SimulationFailed):
        dac.state_currents(sweep_data(netlist, dac.CODES, stop=2.4), netlist, dac.CODES)
