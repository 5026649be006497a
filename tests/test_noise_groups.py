import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import noise  # noqa: E402


@pytest.mark.parametrize("generator, group", [
    ("n.xdut.xcore.xstage1.xota.xm1a.nsg13_hv_pmos", "ota1"),
    ("n.xdut.xcore.xstage1.xtrim.xsa0.nsg13_hv_nmos", "trimbank"),
    ("n.xdut.xcore.xstage1.xr1.nr1", "stage1_r1"),
    ("n.xdut.xcore.xstage1.xr2.nr1", "stage1_r2"),
    ("n.xdut.xcore.xstage1.xrd3.nr1", "stage1_dc_path"),
    ("n.xdut.xcore.xstage1.xro.nr1", "stage1_ro"),
    ("n.xdut.xcore.xstage1.xr3.nr1", "stage1_r3"),
    ("n.xdut.xcore.xstage2.xnet.xrf.nr1", "stage2"),
    ("n.xdut.xcore.xinverter.xnet.xrin.nr1", "inverter"),
    ("n.xdut.xcore.xstage2.xota.xm1.nsg13_hv_pmos", "stage2"),
    ("r.xtest.rlegp", "bridge"),
    ("r.xdut.xcore.xbias.xcb1.r1", "bias"),
    ("n.somewhere.else", "other"),
])
def test_generators_fall_in_their_groups(generator, group):
    assert noise.group_of(generator) == group


# Magic's names, R3 in units, and the schematic's own names
NETWORK = """\
X0 MP X VSS rppd l=23.08u w=1u b=0
X1 net_4 X VSS rppd l=51.66u w=0.5u b=0
X2 FB net_4 VSS rppd l=51.66u w=0.5u b=0
X3 X M cap_cmim l=58u w=58u
X4 B3 T3 M VSS sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=16u l=0.45u ng=8
XRO O OA VSS rppd w=1u l=46.43u b=0
C0 X VSS 2.5e-15
Rfloat0 net_9 0 1e15
""".splitlines()


@pytest.mark.parametrize("generator, group", [
    ("n.xdut.xcore.xstage1.xnet.x0.nr1", "stage1_r1"),
    ("n.xdut.xcore.xstage1.xnet.x1.nr1", "stage1_r3"),
    ("n.xdut.xcore.xstage1.xnet.x2.nr1", "stage1_r3"),
    ("n.xdut.xcore.xstage1.xnet.xro.nr1", "stage1_ro"),
    ("n.xdut.xcore.xstage1.xnet.x4.nsg13_hv_nmos", "trimbank"),
    ("n.xdut.xcore.xstage1.xnet.x99.nr1", "stage1_other"),
    ("n.xdut.xcore.xstage1.xota.xm1a.nsg13_hv_pmos", "ota1"),
])
def test_network_devices_go_by_their_nets(generator, group):
    assert noise.group_of(generator, noise.network_groups(NETWORK)) == group


@pytest.mark.parametrize("lines", [
    ["X0 MP X VSS rppd l=23.08u w=1u b=0"],
    ["X0 MP X VSS rppd l=23.08u w=1u b=0", "X1 M FB VSS rppd l=830u w=0.5u b=0", "Q1 a b c npn"],
    ["X1 M FB VSS rppd l=830u w=0.5u b=0", "X2 a b c d nosuchmodel w=1u"],
])
def test_network_without_r3_or_with_strange_devices_fails(lines):
    with pytest.raises(ValueError):
        noise.network_groups(lines)
