import numpy as np
import pytest

from oralo import netlist, oscillator, waveform
from rawwrite import write_raw

import importlib.util
from pathlib import Path

NETLIST = """
.subckt pair dp dn gp gn vtop vss
xmn1 dp gn vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 dp gn vtop vtop sg13_lv_pmos w=1u l=0.13u
.ends
.subckt top dp dn gp gn vtop vss
xpair dp dn gp gn vtop vss pair
xh vtop 0 vdd vdd sg13_hv_pmos w=1u l=1u
.ends
xdut d1 d2 g1 g2 vt 0 top
"""

F0 = 2.4e9


def load(tmp_path, vectors):
    path = tmp_path / "run.raw"
    write_raw(path, vectors)
    return oscillator.Run(path)


def base(time):
    omega = 2 * np.pi * F0
    return {"time": time, "v(d1)": 0.45 + 0.35 * np.cos(omega * time),
            "v(g1)": 0.45 + 0.84 * np.cos(omega * time), "v(vt)": np.full_like(time, 0.9)}


def test_flattening_names_nets_as_ngspice():
    found = list(netlist.Netlist(NETLIST).devices(oscillator.LOW_VOLTAGE_MOS))
    assert [(p, n) for p, _, n, _ in found] == [
        ("xdut.xpair.xmn1", ["d1", "g2", "0", "0"]), ("xdut.xpair.xmp1", ["d1", "g2", "vt", "vt"])]


def test_inner_nets_get_the_instance_prefix():
    text = ".subckt a p\nx1 p q 0 0 sg13_lv_nmos w=1u\n.ends\nxtop n a\n"
    (path, _, nodes, _), = netlist.Netlist(text).devices(oscillator.LOW_VOLTAGE_MOS)
    assert nodes == ["n", "xtop.q", "0", "0"]


@pytest.mark.parametrize("gate_peak, pmos_worst", [(1.3, False), (0.2, True)])
def test_stress_picks_the_worst_device_in_either_order(tmp_path, gate_peak, pmos_worst):
    time = np.linspace(0, 10 / F0, 2001)
    omega = 2 * np.pi * F0
    vectors = base(time)
    # nmos: gate g2 against ground; pmos: gate g2 against vt = 0.9
    vectors["v(g2)"] = gate_peak * (0.5 + 0.5 * np.cos(omega * time))
    vectors["v(g2)"] = vectors["v(g2)"] if not pmos_worst else -0.7 + 0.1 * np.cos(omega * time)
    vectors["v(d1)"] = np.full_like(time, 0.45)
    run = load(tmp_path, vectors)
    worst, where, when = run.stress(netlist.Netlist(NETLIST))
    if pmos_worst:
        assert where == "xdut.xpair.xmp1"
        assert worst == pytest.approx(0.9 + 0.8, rel=1e-3)
        # first reached half a period in, where the gate is lowest
        assert when == pytest.approx(0.5 / F0, abs=time[1])
    else:
        assert where == "xdut.xpair.xmn1"
        assert worst == pytest.approx(1.3, rel=1e-3)
        assert when == 0.0


def test_stress_fails_on_a_missing_net(tmp_path):
    time = np.linspace(0, 10 / F0, 2001)
    run = load(tmp_path, base(time))
    with pytest.raises(Exception):
        run.stress(netlist.Netlist(NETLIST))


def test_supply_power_of_a_constant_draw(tmp_path):
    time = np.linspace(0, 10e-9, 1001)
    vectors = base(time)
    vectors["v(vsrc)"] = np.full_like(time, 1.2)
    vectors["i(vsupply)"] = np.full_like(time, -2e-3)
    assert load(tmp_path, vectors).supply_power() == pytest.approx(2.4e-3, rel=1e-9)


def load_bench(name):
    path = Path(__file__).resolve().parent.parent / "benches" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_pushing_takes_the_steeper_side_in_any_order(order):
    pushing = load_bench("pushing_post")
    volts = np.array([1.08, 1.20, 1.32])
    hertz = np.array([2.430e9, 2.436e9, 2.448e9])
    assert pushing.slope(volts[order], hertz[order]) == pytest.approx(100.0, rel=1e-6)
    assert pushing.slope(volts[order], -hertz[order]) == pytest.approx(100.0, rel=1e-6)


def test_pushing_needs_distinct_supplies():
    pushing = load_bench("pushing_post")
    with pytest.raises(ValueError):
        pushing.slope([1.2, 1.2], [2.4e9, 2.5e9])


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        oscillator.Run(tmp_path / "none.raw")
    with pytest.raises(FileNotFoundError):
        oscillator.run_netlist(tmp_path)


def test_oscillator_frequency_of_drains(tmp_path):
    time = np.linspace(0, 20 / F0, 20 * 300 + 1)
    # a drain wave with a third harmonic, as the class-F load leaves it
    vd = 0.4 * np.cos(2 * np.pi * F0 * time) + 0.05 * np.cos(6 * np.pi * F0 * time + 0.3)
    run = load(tmp_path, {"time": time, "v(xdut.dp)": 0.45 + vd / 2, "v(xdut.dn)": 0.45 - vd / 2})
    assert run.frequency() == pytest.approx(F0, rel=1e-5)


def test_a_run_that_only_rings_gives_no_frequency(tmp_path):
    # 5 mV of residual ringing crosses zero like an oscillator but is not one
    time = np.linspace(0, 20 / F0, 20 * 300 + 1)
    ringing = 0.005 * np.sin(2 * np.pi * 3.1e9 * time)
    run = load(tmp_path, {"time": time, "v(xdut.dp)": 0.5 + ringing / 2, "v(xdut.dn)": 0.5 - ringing / 2})
    with pytest.raises(waveform.MeasureError, match="no oscillation"):
        run.frequency()


@pytest.mark.parametrize("seg2, seg3, expected", [(0.95, 0.9, 0.25), (0.9, 1.0, 0.2), (0.8, 0.8, 0.3)])
def test_head_vds_is_read_at_the_highest_segment_drain(tmp_path, seg2, seg3, expected):
    time = np.linspace(0, 10e-9, 2001)
    vectors = {"time": time, "v(vddc)": np.full_like(time, 1.2), "v(xdut.vtop)": np.full_like(time, 0.9),
               "v(xdut.xbias.seg2)": np.full_like(time, seg2), "v(xdut.xbias.seg3)": np.full_like(time, seg3)}
    assert load(tmp_path, vectors).head_vds_min() == pytest.approx(expected)


def test_head_vds_needs_the_segment_drains(tmp_path):
    time = np.linspace(0, 10e-9, 2001)
    vectors = {"time": time, "v(vddc)": np.full_like(time, 1.2), "v(xdut.vtop)": np.full_like(time, 0.9)}
    with pytest.raises(Exception):
        load(tmp_path, vectors).head_vds_min()
