import subprocess
from pathlib import Path

import numpy as np
import pytest

from oralo import noise, phase_noise
from rawwrite import write_raw


def test_lorentzian_level_and_corner():
    diffusion = 1e3
    far = phase_noise.lorentzian(diffusion, 1e6)
    assert far == pytest.approx(diffusion / (4 * np.pi ** 2 * 1e12), rel=1e-6)
    assert phase_noise.dbc(far) == pytest.approx(-106.0, abs=0.05)
    assert phase_noise.lorentzian(diffusion, 0.0) == pytest.approx(4 / diffusion)
    half_width = diffusion / (4 * np.pi)
    assert phase_noise.lorentzian(diffusion, half_width) == pytest.approx(2 / diffusion)


def test_corner_is_where_the_flicker_part_meets_the_white():
    diffusion, weight = 1e3, 4e8
    corner = phase_noise.corner(diffusion, weight)
    assert corner == pytest.approx(2e5)
    white = phase_noise.lorentzian(diffusion, corner)
    assert phase_noise.flicker_part(weight, corner) == pytest.approx(white, rel=1e-6)
    assert phase_noise.spectrum(diffusion, weight, corner) == pytest.approx(2 * white, rel=1e-6)


def test_corner_on_the_spectrum_of_a_flicker_rest_is_c_over_2d():
    grid = np.geomspace(1e3, 1e6, 31)
    diffusion = 1e3
    for weight in (4e8, 4e5, 4e10):
        # 200 kHz inside the grid, 200 Hz below it and 20 MHz above it; at 1 kHz the Lorentzian's half width of
        # 80 Hz still lowers it by 0.6 %
        found = phase_noise.corner_on(grid, phase_noise.flicker_part(weight, grid), diffusion)
        assert found == pytest.approx(phase_noise.corner(diffusion, weight), rel=0.01)


def test_corner_of_white_noise_behind_one_pole(tmp_path):
    """A slow node whose white source sits behind one RC pole rises as 1/f^2 between the pole and the offset.

    With S(f) = S0 / (1 + (f / fp)^2), the rest of L(f) is K^2 (S(f) - S(1 MHz)) / (2 f^2), so it meets the
    Lorentzian D / (4 pi^2 f^2) where S(f) = S(1 MHz) + D / (2 pi^2 K^2).
    """
    deck = Path(__file__).parent / "cases" / "rc_pole_noise.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    grid, density, white = noise.node_spectrum(tmp_path / "rc_pole_noise.raw", lambda name: name == "r1_thermal", 1e6)
    boltzmann, kelvin, r, c = 1.380649e-23, 300.15, 40e3, 95e-12
    s0, pole = 4 * boltzmann * kelvin * r, 1 / (2 * np.pi * r * c)
    assert density[0] == pytest.approx(s0 / (1 + (grid[0] / pole) ** 2), rel=0.01)
    assert white == pytest.approx(s0 / (1 + (1e6 / pole) ** 2), rel=0.01)
    sensitivity, diffusion = 1e9, 227.0
    rest = phase_noise.slow_part(sensitivity, density, grid) - phase_noise.slow_part(sensitivity, white, grid)
    found = phase_noise.corner_on(grid, rest, diffusion)
    expected = pole * np.sqrt(s0 / (white + diffusion / (2 * np.pi ** 2 * sensitivity ** 2)) - 1)
    assert 250e3 < expected < 350e3
    assert found == pytest.approx(expected, rel=0.05)
    # read at the offset alone, the node would add nothing above its floor and leave no corner
    flat = phase_noise.slow_part(sensitivity, np.full(len(grid), white), grid) - phase_noise.slow_part(
        sensitivity, white, grid)
    assert phase_noise.corner_on(grid, flat, diffusion) == 0.0


def test_zero_diffusion_fails():
    with pytest.raises(phase_noise.NoiseError):
        phase_noise.corner(0.0, 1.0)


def test_white_diffusion_of_one_node_and_of_a_differential_source():
    phases = 2 * np.pi * np.arange(16) / 16
    h_plus = 1e12 * np.cos(phases)
    h_minus = 1e12 * np.cos(phases - np.pi)
    density = np.full(16, 1e-22)
    one = phase_noise.white_diffusion(h_plus, h_minus, density, 0 * density, 0 * density)
    assert one == pytest.approx(0.5 * 0.5 * 1e24 * 1e-22)
    # the same generator into both nodes in opposite directions: |a - b|^2 = 4
    cross = phase_noise.cross_density(density, density, 4 * density)
    assert cross == pytest.approx(-density)
    both = phase_noise.white_diffusion(h_plus, h_minus, density, density, cross)
    assert both == pytest.approx(4 * one)


def test_flicker_weight_sign_follows_the_isf():
    phases = 2 * np.pi * np.arange(16) / 16
    h = 1e12 * (0.1 + np.cos(phases))
    b = np.full(16, 1e-16)
    up = phase_noise.flicker_weight(h, h, b, 0 * b, 0 * b)
    down = phase_noise.flicker_weight(-h, h, b, 0 * b, 0 * b)
    assert up == pytest.approx(0.1 * 1e12 * 1e-8, rel=1e-6)
    assert down == pytest.approx(-up)


def test_split_flicker_of_a_known_density():
    white, flicker = 1e-22, 1e-17
    low, high = 1e5, 2e5
    b, w = phase_noise.split_flicker(white + flicker / low, white + flicker / high, low, high)
    assert b == pytest.approx(flicker)
    assert w == pytest.approx(white)
    b, _ = phase_noise.split_flicker(white, white, low, high)
    assert b == 0


def test_slow_node_diffusion_matches_its_spectrum():
    sensitivity, white = 2e12, 1e-24
    diffusion = phase_noise.slow_diffusion(sensitivity, white)
    assert phase_noise.lorentzian(diffusion, 1e6) == pytest.approx(sensitivity ** 2 * white / (2 * 1e12), rel=1e-6)
    assert phase_noise.slow_part(-sensitivity, white, 1e6) == pytest.approx(phase_noise.lorentzian(diffusion, 1e6),
                                                                          rel=1e-6)


def noise_file(path, names):
    frequency = np.array([1e5, 2e5, 2.4e9])
    vectors = {"frequency": frequency}
    for name, value in names.items():
        vectors[name] = np.full(3, value)
    write_raw(path, vectors)


def test_generators_drop_totals_and_sum_repeats(tmp_path):
    path = tmp_path / "noise.raw"
    names = {"onoise_spectrum": 9.0, "onoise_n.xdut.xpair.x0.nmos": 5.0, "onoise_n.xdut.xpair.x0.nmos_flicker": 3.0,
             "onoise_n.xdut.xpair.x0.nmos_idid": 4.0, "onoise_r.xdut.xxfmr.rdp_thermal": 2.0}
    noise_file(path, names)
    # a repeated name, as the PSP model writes its two flicker terms
    from oralo import rawfile
    frequency, found = noise.generators(path)
    assert set(found) == {"n.xdut.xpair.x0.nmos_flicker", "n.xdut.xpair.x0.nmos_idid", "r.xdut.xxfmr.rdp_thermal"}
    assert found["n.xdut.xpair.x0.nmos_idid"] == pytest.approx(np.full(3, 16.0))
    assert noise.block("n.xdut.xpair.x0.nmos_idid") == "xpair"
    assert noise.block("rnref_thermal") == ""
    assert noise.at(frequency, found["r.xdut.xxfmr.rdp_thermal"], 2.4e9) == pytest.approx(4.0)
    with pytest.raises(noise.NoiseFileError):
        noise.at(frequency, found["r.xdut.xxfmr.rdp_thermal"], 1e6)
    assert rawfile.read_table(path)[0][0] == "frequency"


def test_repeated_generator_is_summed_in_power(tmp_path):
    path = tmp_path / "noise.raw"
    noise_file(path, {"onoise_m1_flicker": 3.0, "onoise_m1_idid": 1.0})
    text = path.read_bytes().replace(b"onoise_m1_idid", b"onoise_m1_flicker", 1)
    path.write_bytes(text)
    _, found = noise.generators(path)
    assert found["m1_flicker"] == pytest.approx(np.full(3, 10.0))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(noise.NoiseFileError, match="no noise file"):
        noise.generators(tmp_path / "absent.raw")


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 3\nVariables:\nBinary:\n\x00\x01")
    with pytest.raises(noise.NoiseFileError):
        noise.generators(path)


def test_noise_file_without_generators_fails(tmp_path):
    path = tmp_path / "bare.raw"
    noise_file(path, {"onoise_spectrum": 1.0})
    with pytest.raises(noise.NoiseFileError, match="generator"):
        noise.generators(path)


def test_node_spectrum_sums_the_node_and_floors_it_at_the_offset(tmp_path):
    path = tmp_path / "noise.raw"
    noise_file(path, {"onoise_spectrum": 9.0, "onoise_n.xdut.xbias.xmhead.p_flicker": 3.0,
                      "onoise_n.xdut.xbias.xmhead.p_idid": 4.0, "onoise_d.xdut.xbias.xd.dsubw_1overf": 2.0,
                      "onoise_n.xdut.xpair.x0.n_idid": 7.0})
    frequency, _ = noise.generators(path)
    offset = float(frequency[1])
    grid, total, white = noise.node_spectrum(path, lambda name: noise.block(name) == "xbias", offset)
    # 4^2 + 3^2 + 2^2 at every frequency, of which 4^2 is white; the pair's generator is left out
    assert list(grid) == list(frequency)
    assert total == pytest.approx(np.full(3, 29.0))
    assert white == pytest.approx(16.0)
    grid, total, white = noise.node_spectrum(path, lambda name: noise.block(name) == "xpair", offset)
    assert (white, list(total)) == (pytest.approx(49.0), [pytest.approx(49.0)] * 3)


def test_node_spectrum_needs_the_node_and_the_offset(tmp_path):
    path = tmp_path / "noise.raw"
    noise_file(path, {"onoise_spectrum": 9.0, "onoise_n.xdut.xpair.x0.n_idid": 7.0})
    frequency, _ = noise.generators(path)
    with pytest.raises(noise.NoiseFileError):
        noise.node_spectrum(path, lambda name: noise.block(name) == "xbias", float(frequency[1]))
    with pytest.raises(noise.NoiseFileError):
        noise.node_spectrum(path, lambda name: True, 1.234e6)


def test_input_gain_is_output_over_input_referred_noise(tmp_path):
    path = tmp_path / "noise.raw"
    noise_file(path, {"onoise_spectrum": 6.0, "inoise_spectrum": 2.0, "onoise_n.xdut.xbias.m_idid": 6.0})
    frequency, _ = noise.generators(path)
    assert noise.input_gain(path, float(frequency[0])) == pytest.approx(3.0)
    assert list(noise.input_gain(path)) == [pytest.approx(3.0)] * 3
    with pytest.raises(noise.NoiseFileError):
        noise.input_gain(path, 1.234e6)


def test_input_gain_needs_the_input_referred_noise(tmp_path):
    path = tmp_path / "noise.raw"
    noise_file(path, {"onoise_spectrum": 6.0, "onoise_n.xdut.xbias.m_idid": 6.0})
    with pytest.raises(noise.NoiseFileError, match="inoise"):
        noise.input_gain(path, 1e5)
    noise_file(path, {"onoise_spectrum": 6.0, "inoise_spectrum": 0.0, "onoise_n.xdut.xbias.m_idid": 6.0})
    with pytest.raises(noise.NoiseFileError):
        noise.input_gain(path, 1e5)
