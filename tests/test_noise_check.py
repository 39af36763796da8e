import math

import numpy as np
import pytest

from aldex import model_bench, noise_check
from aldex.model_bench import BenchError

PHASES = 20
PHI = 2 * np.pi * np.arange(PHASES) / PHASES


def test_fourier_series_passes_through_the_samples():
    samples = 1.0 + 0.3 * np.cos(PHI + 0.4) + 0.05 * np.cos(3 * PHI - 1.0) + 0.01 * np.cos(10 * PHI)
    a0, terms = noise_check.fourier(samples)
    rebuilt = a0 + sum(size * np.cos(order * PHI + phase) for order, (size, phase) in enumerate(terms, 1))
    assert rebuilt == pytest.approx(samples, abs=1e-12)
    assert terms[0] == pytest.approx((0.3, 0.4))
    expression = noise_check.series(samples)
    assert expression.startswith("1.000000000e+00 + 3.000000000e-01*cos(")
    assert expression.count("cos(") == PHASES // 2


CORE = """.subckt aldex_core OUTP OUTN IFP IFN LOP LON VLOB VSS
XF0 OUTP lgp ma VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=8
XF1 VSS IFP mc VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 m=8
XF2 OUTP lgn mb VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=8
XF3 VSS IFN mb VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 m=8
XF4 OUTN lgp md VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=8
XF5 OUTN OUTN OUTN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=2
XF7 OUTN lgn mc VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 m=8
XF8 VSS IFP ma VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 m=8
XF9 VSS IFN md VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=8 m=8
X19 OUTP OUTN VSS sky130_fd_pr__res_high_po_1p41 l=1.75
.ends
.subckt other A B
XF8 a b c d sky130_fd_pr__nfet_01v8
.ends
"""


def test_core_devices_are_found_by_their_channels(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    devices = noise_check.core_devices(netlist)
    assert devices["la"] == ["xcore.xf8."] and devices["ua"] == ["xcore.xf0."]
    assert devices["lc"] == ["xcore.xf1."] and devices["uc"] == ["xcore.xf7."]
    assert devices["ud"] == ["xcore.xf4."] and devices["ub"] == ["xcore.xf2."]
    netlist.write_text(CORE.replace("XF9 VSS IFN md", "XF9 VSS IFN mx"))
    with pytest.raises(BenchError, match="ld"):
        noise_check.core_devices(netlist)


def test_estimates_are_known():
    # One source, h = 1 + 0.3 cos(phi) + 0.1 cos(3 phi): |H_1| = 0.15, |H_3| = 0.05
    density = (1.0 + 0.3 * np.cos(PHI) + 0.1 * np.cos(3 * PHI)) ** 2
    tables = {"la": (density, 0.25 * density, np.ones(PHASES))}
    found = noise_check.estimates(tables)
    assert found["baseband"] == pytest.approx(1.25 * 0.0225, rel=1e-9)
    assert found["twolo"] == pytest.approx(0.0225 + 0.0025, rel=1e-9)
    assert found["model"] == pytest.approx(2 * (0.0225 + 0.0025) + 0.25 * 0.0225, rel=1e-9)


def test_band_density_reads_a_known_density(tmp_path):
    # White noise of 1e-16 V^2/Hz one-sided, with a strong LO line, through the sources' filter
    step = model_bench.STEP
    stop = noise_check.START + noise_check.SEGMENT * (noise_check.SEGMENTS + 1) / 2
    time = np.arange(int(round(stop / step)) + 1) * step
    density = 1e-16
    noise = np.random.default_rng(1).normal(0.0, math.sqrt(density / (2 * step)), len(time))
    value = noise + 0.01 * np.cos(2 * np.pi * model_bench.F_LO * time)
    path = tmp_path / "baseband.txt"
    path.write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)) + "\n")
    read, bins = noise_check.band_density(path)
    # The filter correction is undone on white noise: expect density over the filter's mean over the band
    offsets = np.linspace(*noise_check.BAND, 200)
    expected = density * np.mean(1 / noise_check.source_filter(offsets))
    assert bins > 40
    assert read == pytest.approx(expected, rel=0.08)
    path.write_text("\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time[:1000], value[:1000])) + "\n")
    with pytest.raises(BenchError, match="too short"):
        noise_check.band_density(path)


def test_source_filter_is_flat_in_the_band():
    assert noise_check.source_filter(0.0) == pytest.approx(1.0)
    assert noise_check.source_filter(noise_check.BAND[1]) > 0.97
    assert noise_check.source_filter(model_bench.F_LO) < 1e-3
