# ==============================================================================
# test_printed_value.py  Reading a .meas result from an ngspice log
# ==============================================================================
import pytest

from eucwin import measure

LOG = """Circuit: eucwin whole ADC
ramp_samples_x      =  5.000000e+00
ramp_samples        =  1.600000e+01
ramp_step_lsb       =  1.250000e-01
cal_cycles          =  4.80000e+01
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def test_known_values(tmp_path):
    log = write(tmp_path, LOG)
    assert measure.printed_value(log, "ramp_samples") == 16.0
    assert measure.printed_value(log, "ramp_step_lsb") == 0.125
    assert measure.printed_value(log, "cal_cycles") == 48.0
    # a longer name that starts with the same letters is another figure
    assert measure.printed_value(log, "ramp_samples_x") == 5.0


def test_repeated_equal_value_is_one_value(tmp_path):
    log = write(tmp_path, LOG + "cal_cycles = 48\n")
    assert measure.printed_value(log, "cal_cycles") == 48.0


@pytest.mark.parametrize("text", [
    LOG.replace("cal_cycles          =  4.80000e+01\n", ""),      # missing
    LOG.replace("4.80000e+01", "nan"),                            # not finite
    LOG.replace("4.80000e+01", "failed"),                         # garbled
    LOG + "cal_cycles = 47\n",                                    # two values
])
def test_missing_or_garbled_value_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.printed_value(write(tmp_path, text), "cal_cycles")


def test_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.printed_value(tmp_path / "absent.log", "cal_cycles")
