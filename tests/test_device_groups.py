import pytest

from oralo import netlist, noise, phase_noise

PAIR = """.subckt oralo_pair dp dn gp gn ctd ctg vtop vss
X0 vtop pgn dp vtop sg13_lv_pmos w=2u l=0.13u m=26
X3 dn gp vss vss sg13_lv_nmos w=2.25u l=0.13u m=8
X6 pbias vss vss rppd l=9.6u w=0.5u
X12 ctd ctg vss rppd l=1.7u w=1u
X27 pgn pbias vss rppd l=16.3u w=0.5u
X28 gp pgp cap_cmim l=16u w=16u
X38 pbias vtop vss rppd l=38.4u w=0.5u
.ends oralo_pair
"""


def resistors():
    parsed = netlist.Netlist(PAIR)
    return noise.pmos_bias_resistors(parsed.subckts["oralo_pair"]["lines"], parsed.instance)


def test_pmos_bias_resistors_are_those_on_the_bias_nets():
    assert resistors() == {"x6", "x27", "x38"}


@pytest.mark.parametrize("generator, group", [
    ("r.xdut.xxfmr.rdp_thermal", "transformer"),
    ("n.xdut.xbias.xmdiode.nsg13_lv_pmos_idid", "head"),
    ("n.xdut.xbank.x100.nsg13_lv_nmos_idid", "bank"),
    ("n.xdut.xvaractor.xvard.nmvcap1_rac", "varactor"),
    ("n.xdut.xbuffer.xn1n.nsg13_lv_nmos_flicker", "buffer"),
    ("n.xdut.xpair.x3.nsg13_lv_nmos_idid", "pair_nmos"),
    ("n.xdut.xpair.x0.nsg13_lv_pmos_flicker", "pair_pmos"),
    ("n.xdut.xpair.x27.nr1_body", "pmos_bias"),
    ("n.xdut.xpair.x12.nr1_body", "pair_other"),
    ("r.xdut.xpair.x28.r1_1overf", "pair_other"),
])
def test_device_groups(generator, group):
    assert noise.device_group(generator, resistors()) == group


def test_a_device_outside_the_ip_fails():
    with pytest.raises(noise.NoiseFileError):
        noise.device_group("rfilter_thermal", resistors())


def test_group_levels_add_up_to_the_total():
    # three generators in two groups: D of 200, 100 and 50 rad^2/s, one with a 1/f part
    generators = {"a": (200.0, 4e10, "head"), "b": (100.0, 0.0, "bank"), "c": (50.0, 1e10, "head")}
    parts = {}
    for d, c, group in generators.values():
        total = parts.setdefault(group, [0.0, 0.0])
        total[0] += d
        total[1] += phase_noise.flicker_part(c, 1e6)
    levels = phase_noise.split_level(parts, 1e6)
    whole = phase_noise.spectrum(350.0, 5e10, 1e6)
    assert sum(levels.values()) == pytest.approx(whole, rel=1e-12)
    # far above the half width the bank's part is its own Lorentzian, two sevenths of the white part
    assert levels["bank"] == pytest.approx(phase_noise.lorentzian(100.0, 1e6), rel=1e-6)
    assert levels["bank"] / phase_noise.lorentzian(350.0, 1e6) == pytest.approx(2 / 7, rel=1e-6)
    assert levels["head"] == pytest.approx(whole - levels["bank"], rel=1e-12)
