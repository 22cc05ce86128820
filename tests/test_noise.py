"""Noise spectra, their integration and the noise decks."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import noise, spice  # noqa: E402

BOLTZMANN = 1.380649e-23

CORNER = {"vdd": 0.7, "SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "cells.spice"}


def write_spectrum(path, frequency, density, header="frequency onoise_spectrum"):
    lines = [header] + [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_flat_density_over_a_band():
    frequency = np.geomspace(1e6, 1e11, 101)
    density = np.full(frequency.size, 2e-9)
    rms = noise.integrated_rms(frequency, density, (1e7, 1e10))
    assert rms == pytest.approx(2e-9 * math.sqrt(1e10 - 1e7), rel=1e-3)


def test_flat_density_through_the_receiver_pole():
    frequency = np.geomspace(1e6, 1e11, 101)
    density = np.full(frequency.size, 2e-9)
    pole = 12e9
    rms = noise.integrated_rms(frequency, density, (1e6, 1e11), pole)
    expected = 2e-9 * math.sqrt(pole * (math.atan(1e11 / pole) - math.atan(1e6 / pole)))
    assert rms == pytest.approx(expected, rel=2e-3)


def test_falling_density_weights_the_low_band():
    # 1/f in power: the rms over a decade is the same wherever the decade lies
    frequency = np.geomspace(1e6, 1e11, 101)
    density = 1e-6 / np.sqrt(frequency)
    low = noise.integrated_rms(frequency, density, (1e6, 1e7))
    high = noise.integrated_rms(frequency, density, (1e9, 1e10))
    assert low == pytest.approx(1e-6 * math.sqrt(math.log(10)), rel=1e-3)
    assert high == pytest.approx(low, rel=1e-3)


def test_band_outside_the_sweep_fails():
    frequency = np.geomspace(1e6, 1e10, 41)
    with pytest.raises(noise.NoiseError):
        noise.integrated_rms(frequency, np.ones(41), (1e6, 1e11))


def test_spectrum_file(tmp_path):
    frequency = np.geomspace(1e6, 1e9, 31)
    path = write_spectrum(tmp_path / "far.txt", frequency, np.full(31, 3e-9))
    read_frequency, read_density = noise.read_spectrum(path)
    assert read_frequency == pytest.approx(frequency, rel=1e-7)
    assert read_density == pytest.approx(3e-9, rel=1e-7)


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")
    frequency = np.geomspace(1e6, 1e9, 31)
    good = write_spectrum(tmp_path / "good.txt", frequency, np.full(31, 3e-9))
    text = good.read_text().splitlines()

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(text[:-1] + [text[-1].split()[0]]) + "\n")
    wrong = write_spectrum(tmp_path / "wrong.txt", frequency, np.full(31, 3e-9),
                           header="frequency inoise_spectrum")
    negative = write_spectrum(tmp_path / "negative.txt", frequency, np.full(31, -3e-9))
    falling = write_spectrum(tmp_path / "falling.txt", frequency[::-1], np.full(31, 3e-9))
    nan = tmp_path / "nan.txt"
    nan.write_text("\n".join(text[:5] + ["1e9 nan"]) + "\n")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    for path in (cut, wrong, negative, falling, nan, empty):
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(path)


def test_crossing_slope_of_a_sine():
    frequency, amplitude = 8e9, 0.2
    t = np.arange(0, 1e-9, 0.2e-12)
    slope = noise.crossing_slope(t, amplitude * np.sin(2 * math.pi * frequency * t + 0.3))
    assert slope == pytest.approx(2 * math.pi * frequency * amplitude, rel=2e-3)


def test_crossing_slope_needs_crossings():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(noise.NoiseError):
        noise.crossing_slope(t, 0.1 + 0.05 * np.sin(2 * math.pi * 8e9 * t))


def test_data_deck_codes_and_analysis():
    text = noise.data_deck(CORNER, {"pre": 1, "main": 44, "post": 18})
    assert "klu" not in text.lower()
    assert "noise v(rxp,rxn) iref" in text
    # main 44 is 101100, least significant bit first
    assert "Xdac_main 0 0 vdd vdd 0 vdd tail_main" in text
    assert "Xdac_post 0 vdd 0 0 vdd 0 tail_post" in text
    assert "Xdac_pre vdd 0 0 0 0 0 tail_pre" in text
    with pytest.raises(noise.NoiseError):
        noise.data_deck(CORNER, {"pre": 15, "main": 40, "post": 10})


def test_clock_deck_balanced_input():
    text = noise.clock_deck(CORNER)
    assert "klu" not in text.lower()
    assert "Vckp ckp_src 0 dc 0.55 ac 1" in text
    assert "Vckn ckn_src 0 dc 0.55 " in text
    # duty code 32 sets dcc5 alone
    assert "Xrx ckp ckn 0 0 0 0 0 vdd clk8 clk8b vdd 0 clk_rx" in text


def test_resistor_noise_in_ngspice(tmp_path):
    # kT/C on 1 pF, read and integrated as the benches do it
    deck = tmp_path / "rc.cir"
    deck.write_text("\n".join([
        "* kT/C",
        ".options sparse",
        "Iin 0 out dc 0 ac 1",
        "R1 out 0 1k",
        "C1 out 0 1p",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "noise v(out) iin dec 40 1k 1t",
        "setplot noise1",
        "wrdata rc.txt onoise_spectrum",
        "quit",
        ".endc",
        ".end",
        ""]))
    spice.run(tmp_path, deck)
    frequency, density = noise.read_spectrum(tmp_path / "rc.txt")
    rms = noise.integrated_rms(frequency, density, (1e3, 1e12))
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * 300.15 / 1e-12), rel=5e-3)
