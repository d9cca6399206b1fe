import pytest

from plait.contributors import device_shares
from plait.measure import MeasureError

LOG = """No. of Data Rows : 1
inoise_total = 5.0000000000e-06
inoise_total.m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8 = 4.0000000000e-06
inoise_total.m.xlna.xstage.xm1.msky130_fd_pr__nfet_01v8.id = 3.9000000000e-06
inoise_total_r.xlna.xstage.xrl.rbody = 3.0000000000e-06
inoise_total_r.xlna.xstage.xrl.rbody_thermal = 3.0000000000e-06
"""


def test_shares_of_known_log():
    shares = device_shares(LOG)
    assert shares["m.xlna.xstage.xm1"] == pytest.approx(0.64)
    assert shares["r.xlna.xstage.xrl.rbody"] == pytest.approx(0.36)
    assert len(shares) == 2


def test_shares_that_do_not_add_up_fail():
    with pytest.raises(MeasureError):
        device_shares(LOG.replace("3.0000000000e-06\ninoise_total_r.xlna.xstage.xrl.rbody_thermal", "1.0000000000e-06\ninoise_total_r.xlna.xstage.xrl.rbody_thermal"))


def test_missing_total_fails():
    with pytest.raises(MeasureError):
        device_shares(LOG.replace("inoise_total = 5.0000000000e-06\n", ""))


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        device_shares(LOG.replace("= 4.0000000000e-06", "= 4.0O0e-06"))
