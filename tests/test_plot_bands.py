"""DCO band plot"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plot_bands", ROOT / "bench" / "plot_bands.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)

HEADER = "band,f_low_hz,f_high_hz,kdco_hz_per_lsb,vring_low_v,vring_high_v\n"


def table(tmp_path, rows):
    path = tmp_path / "dco_bands.csv"
    path.write_text(HEADER + "".join(f"{band},{low:.6e},{high:.6e},0,0.44,0.45\n" for band, low, high in rows))
    return path


def test_read_bands_takes_the_swept_bands_only(tmp_path):
    print("bands 0, 13, 14 and 63 read back in GHz")
    path = table(tmp_path, [(0, 9.27e9, 10.38e9), (13, 6.9e9, 7.7e9), (14, 6.7e9, 7.5e9), (63, 3.24e9, 3.70e9)])
    band, low, high = plot.read_bands(path)
    assert band == [0, 13, 14, 63]
    assert low[1] == pytest.approx(6.9) and high[-1] == pytest.approx(3.70)


def test_plot_writes_a_figure(tmp_path):
    table(tmp_path, [(0, 9.27e9, 10.38e9), (13, 6.9e9, 7.7e9), (63, 3.24e9, 3.70e9)])
    plot.main(tmp_path, tmp_path / "bands.png")
    assert (tmp_path / "bands.png").stat().st_size > 0


@pytest.mark.parametrize("rows", [
    [(0, 9.27e9, 10.38e9)],
    [(13, 6.9e9, 7.7e9), (0, 9.27e9, 10.38e9)],
    [(13, 6.9e9, 7.7e9), (13, 6.7e9, 7.5e9)],
    [(0, 9.27e9, 10.38e9), (64, 3.0e9, 3.4e9)],
    [(0, 10.38e9, 9.27e9), (13, 6.9e9, 7.7e9)],
])
def test_read_bands_refuses_garbled_tables(tmp_path, rows):
    with pytest.raises(SystemExit):
        plot.read_bands(table(tmp_path, rows))


def test_read_bands_refuses_a_missing_column(tmp_path):
    path = tmp_path / "dco_bands.csv"
    path.write_text("band,f_low_hz\n0,9.27e9\n13,6.9e9\n")
    with pytest.raises(SystemExit):
        plot.read_bands(path)
