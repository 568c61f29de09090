# ----------------------------------------------------------------------------
# test_rsm.py: surface fit and worst-case vectors of known answer
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tcam import bench, rsm


def known(points):
    x = np.atleast_2d(points)
    return 2.0 + 0.5 * x[:, 0] - 0.2 * x[:, 2] + 0.1 * x[:, 0] * x[:, 1] + 0.05 * x[:, 3] ** 2


def test_design_size():
    design = rsm.central_composite()
    assert design.shape == (25, 4)
    assert np.allclose(np.abs(design[16:24]).max(axis=1), 2.0)


def test_fit_recovers_a_quadratic():
    design = rsm.central_composite()
    surface = rsm.Surface.fit(design, known(design))
    probe = np.array([[0.3, -1.2, 2.0, 0.7], [-2.5, 0.4, 0.1, -1.9]])
    assert surface(probe) == pytest.approx(known(probe), abs=1e-9)


def test_too_few_points_fail():
    with pytest.raises(ValueError):
        rsm.Surface.fit(rsm.central_composite()[:10], np.zeros(10))


def test_worst_vector_of_a_linear_figure():
    design = rsm.central_composite()
    values = 1.0 + 0.6 * design[:, 0] - 0.8 * design[:, 1]
    surface = rsm.Surface.fit(design, values)
    high = surface.worst_vector(+1)
    low = surface.worst_vector(-1)
    assert np.linalg.norm(high) == pytest.approx(3.0, abs=1e-4)
    assert high[:2] == pytest.approx([1.8, -2.4], abs=1e-3)
    assert low[:2] == pytest.approx([-1.8, 2.4], abs=1e-3)
    assert surface(high)[0] == pytest.approx(1 + 3.0, abs=1e-4)


def test_kit_parameters_reach_the_corners():
    text = (bench.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").read_text()
    slow = rsm.corner_parameters(text, "mos_ss")
    fast = rsm.corner_parameters(text, "mos_ff")
    at_slow = dict(line[7:].split("=") for line in rsm.parameter_lines([3, 3, 3, 3], text))
    at_fast = dict(line[7:].split("=") for line in rsm.parameter_lines([-3, -3, -3, -3], text))
    assert float(at_slow["sg13g2_lv_nmos_ctl"]) == pytest.approx(slow["sg13g2_lv_nmos_ctl"], rel=1e-5)
    assert float(at_fast["sg13g2_lv_pmos_dphibo"]) == pytest.approx(fast["sg13g2_lv_pmos_dphibo"], rel=1e-5)
    middle = dict(line[7:].split("=") for line in rsm.parameter_lines([0, 0, 0, 0], text))
    typical = rsm.corner_parameters(text, "mos_tt")
    assert float(middle["sg13g2_lv_nmos_muew"]) == pytest.approx(typical["sg13g2_lv_nmos_muew"])
    with pytest.raises(ValueError):
        rsm.corner_parameters(text, "mos_nokit")
