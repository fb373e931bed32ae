import math

import numpy as np
import pytest

from benches import noise as noise_bench
from hemcurve import devices, noise

GRID = np.logspace(-1, 5, 121)


def test_spot_on_grid_and_off_it():
    density = 1e-6 / np.sqrt(GRID)
    assert noise.spot(GRID, density, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3))
    with pytest.raises(noise.NoiseError, match="no point at 15"):
        noise.spot(GRID, density, 15)


def test_band_power_white_and_flicker():
    assert noise.band_power(GRID, np.full(GRID.size, 1e-8), 10, 1e3) == pytest.approx(1e-16 * 990)
    flicker = np.sqrt(1e-12 / GRID)
    assert noise.band_power(GRID, flicker, 0.1, 10) == pytest.approx(1e-12 * math.log(100), rel=1e-2)


@pytest.mark.parametrize("density, low, high, message", [
    (np.full(121, np.nan), 10, 1e3, "not finite"),
    (-np.ones(121), 10, 1e3, "negative"),
    (np.ones(121), 0.01, 10, "does not run"),
    (np.ones(120), 10, 1e3, "match"),
])
def test_band_power_refuses_bad_input(density, low, high, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.band_power(GRID, density, low, high)


def test_device_totals_leave_sources_out():
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xcore.x2.nsg13_hv_pmos",
             "onoise_n.xdut.xcore.x2.nsg13_hv_pmos_flicker", "onoise_n.xdut.xcore.x1.nr1",
             "onoise_n.xdut.xcore.x1.nr1_body thermal noise", "onoise_rtester", "onoise_rtester_thermal",
             "inoise_spectrum"]
    assert noise.device_totals(names) == ["onoise_n.xdut.xcore.x1.nr1", "onoise_n.xdut.xcore.x2.nsg13_hv_pmos",
                                          "onoise_rtester"]
    with pytest.raises(noise.NoiseError, match="no per-device"):
        noise.device_totals(["frequency", "onoise_spectrum"])


def test_instance_of():
    assert noise.instance_of("onoise_n.xdut.xstack.xmnrp.nsg13_hv_nmos") == ("xstack", "xmnrp")
    assert noise.instance_of("onoise_r.xdut.xcore.x35.rsub") == ("xcore", "x35")
    assert noise.instance_of("onoise_rtester") == ("", "rtester")


@pytest.mark.parametrize("first, second", [(3.0, 1.0), (1.0, 3.0)])
def test_contributions_rank_both_orders(first, second):
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xcore.x1.nr1", "onoise_n.xdut.xcore.x1.nr1_body",
             "onoise_n.xdut.xstack.xmnrp.nsg13_hv_nmos"]
    spectra = np.zeros((GRID.size, len(names)))
    spectra[:, 0] = GRID
    spectra[:, 2] = math.sqrt(first) * 1e-8
    spectra[:, 3] = math.sqrt(first) * 1e-8
    spectra[:, 4] = math.sqrt(second) * 1e-8
    spectra[:, 1] = np.sqrt(spectra[:, 2] ** 2 + spectra[:, 4] ** 2)
    ranked, total = noise.contributions(names, GRID, spectra, 10, 1e5, {("xcore", "x1"): "xr2* (4)"})
    shares = dict(ranked)
    assert total == pytest.approx(1)
    assert shares["xcore.xr2* (4)"] == pytest.approx(first / (first + second))
    assert ranked[0][0] == ("xcore.xr2* (4)" if first > second else "xstack.xmnrp")


SCHEMATIC = """
.subckt cell a b vss
xmp5 x5 a vss vss sg13_hv_pmos w=32u l=12u ng=4
xr1 a x5 vss rhigh w=1u l=200u b=0
xq1a b b x5 vss npn13G2 Nx=1
xq1b b b x5 vss npn13G2 Nx=1
xr3 b m vss rppd w=2u l=5u b=0
xr4 m x5 vss rppd w=2u l=5u b=0
.ends cell
"""

EXTRACTED = """
.subckt cell a b vss
X0 x5 a vss vss sg13_hv_pmos w=8u l=12u
X1 vss a x5 vss sg13_hv_pmos w=8u l=12u
X2 a n1 vss rhigh l=100u w=1u
X3 n1 x5 vss rhigh l=100u w=1u
X4 b b x5 vss npn13g2 nx=1
X5 b b x5 vss npn13g2 nx=1
X6 b m vss rppd l=5u w=2u
X7 m x5 vss rppd l=5u w=2u
C0 n1 vss 1f
.ends cell
"""


def test_extracted_devices_take_schematic_names():
    schematic = devices.parse(SCHEMATIC)["cell"]
    extracted = devices.parse(EXTRACTED)["cell"]
    named = noise.device_names(schematic, extracted)
    assert named == {"x0": "xmp5", "x1": "xmp5", "x2": "xr1", "x3": "xr1", "x4": "xq1* (2)", "x5": "xq1* (2)",
                     "x6": "xr3+xr4", "x7": "xr3+xr4"}


def test_thermal_density():
    assert noise.thermal_density(1e3, 27) == pytest.approx(4.07e-9, rel=1e-3)


def test_noise_bench_writes_each_spectrum_plot():
    lines = noise_bench.noise_control()
    analyses = [line for line in lines if line.startswith("noise ")]
    assert [line.split()[1] for line in analyses] == ["v(vbg)", "v(vbg)", "v(vref)", "v(vref)"]
    assert [line for line in lines if line.startswith("setplot")] == [f"setplot noise{plot}" for plot in (1, 3, 5, 7)]
    assert [line.split()[1] for line in lines if line.startswith("write")] == [
        "noise_vbg_low.raw", "noise_vbg_high.raw", "noise_vref_low.raw", "noise_vref_high.raw"]
