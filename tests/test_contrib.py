import numpy as np
import pytest

from mixmeas import MeasureError
from mixmeas.contrib import group_contributions

GROUPS = [("source", ("rsp",)), ("pair", (".xcore.xq1_",)), ("post", (".xpost.",))]


def plot(**densities):
    table = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([1.0])}
    table.update({"onoise_" + name: np.array([value]) for name, value in densities.items()})
    return table


def test_totals_are_summed_in_power_and_generators_are_not_counted_twice():
    noise = plot(rsp=3.0, rsp_thermal=3.0, **{"q.xdut.xcore.xq1_1.qnpn": 4.0, "q.xdut.xcore.xq1_1.qnpn_ic": 4.0})
    sums = group_contributions(noise, GROUPS)
    assert sums == pytest.approx({"source": 9.0, "pair": 16.0})


def test_exact_keys_do_not_match_longer_names():
    sums = group_contributions(plot(rsp=1.0, rspx=2.0), GROUPS)
    assert sums == pytest.approx({"source": 1.0, "other": 4.0})


def test_split_moves_a_generator_out_of_its_device():
    noise = plot(**{"q.xdut.xpost.xq7_1.q": 5.0, "q.xdut.xpost.xq7_1.q_ib": 3.0, "q.xdut.xpost.xq7_1.q_ic": 4.0})
    sums = group_contributions(noise, GROUPS, split={"shot": ((".xpost.xq7_",), ("_ib",))})
    assert sums == pytest.approx({"shot": 9.0, "post": 16.0})


def test_skipped_devices_are_left_out():
    sums = group_contributions(plot(rsp=1.0, **{"n.xdut.xpost.xm1": 2.0}), GROUPS, skip=(".xpost.",))
    assert sums == pytest.approx({"source": 1.0})


def test_plot_without_devices_fails():
    with pytest.raises(MeasureError, match="no per-device"):
        group_contributions(plot(), GROUPS)
