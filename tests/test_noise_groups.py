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
    ("n.xdut.xcore.xstage1.xnet.xtsb3.nsg13_hv_nmos", "trimbank"),
    ("n.xdut.xcore.xstage1.xnet.xr1.nr1", "stage1_r1"),
    ("n.xdut.xcore.xstage1.xnet.xr3.nr1", "stage1_r3"),
    ("n.xdut.xcore.xstage1.xnet.xro.nr1", "stage1_ro"),
    ("n.xdut.xcore.xstage2.xnet.xrf.nr1", "stage2"),
    ("n.xdut.xcore.xinverter.xnet.xrin.nr1", "inverter"),
    ("n.xdut.xcore.xstage2.xota.xm1.nsg13_hv_pmos", "stage2"),
    ("r.xtest.rlegp", "bridge"),
    ("r.xdut.xcore.xbias.xcb1.r1", "bias"),
    ("n.somewhere.else", "other"),
])
def test_generators_fall_in_their_groups(generator, group):
    assert noise.group_of(generator) == group
