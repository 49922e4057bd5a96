import math
import shutil

import numpy as np
import pytest

from conftest import CASES, post_failed, post_figures, run_post, write_wrdata
from hulrx import constants, two_tone
from hulrx.errors import MeasurementError

LEVELS_DBM = (-45.0, -40.0, -35.0)
A1 = 12.0
IIP3_DBM = -5.0


def _cubic_a3(iip3_dbm=IIP3_DBM, a1=A1):
    # IM3 equals the fundamental where (3/4) |a3| A^2 = a1, A being the
    # amplitude of each tone across the matched load
    amplitude_squared = 2.0 * constants.Z0 * 1e-3 * 10.0 ** (iip3_dbm / 10.0)
    return 4.0 * a1 / (3.0 * amplitude_squared)


def _expected(a3, levels=LEVELS_DBM, a1=A1):
    """Intercept read from these levels, with the compression of the fundamental by a3 counted."""
    values = []
    for level in levels:
        amplitude = math.sqrt(2.0 * constants.Z0 * 1e-3 * 10.0 ** (level / 10.0))
        fundamental = abs(a1 * amplitude + 2.25 * a3 * amplitude**3)
        im3 = 0.75 * abs(a3) * amplitude**3
        values.append(level + 10.0 * math.log10(fundamental / im3))
    return float(np.mean(values))


def _time(end=450e-9, step=5e-12, offset=1.4e-12):
    # ngspice's first steps are short, so its later points sit off the grid
    start = np.array([0.0, 5e-14, 1e-13, 2e-13, 4e-13, 8e-13, 1.6e-12, 3.2e-12])
    return np.concatenate([start, np.arange(offset + step, end + step / 2, step)])


def _trace(level_dbm, a3, a1=A1, low=constants.TWO_TONE_LOW, high=constants.TWO_TONE_HIGH, time=None,
           output=None):
    time = _time() if time is None else time
    emf_amplitude = 2.0 * math.sqrt(2.0 * constants.Z0 * 1e-3 * 10.0 ** (level_dbm / 10.0))
    emf = emf_amplitude * (np.sin(2.0 * np.pi * low * time) + np.sin(2.0 * np.pi * high * time + 0.7))
    across_load = emf / 2.0
    if output is None:
        rfout = 1.8 + a1 * across_load + a3 * across_load**3
    else:
        rfout = output(time, across_load)
    return {"time": time, "v(rfout)": rfout, "v(emf)": emf}


def _files(folder, a3=None, levels=LEVELS_DBM, **options):
    a3 = -_cubic_a3() if a3 is None else a3
    for name, level in zip(constants.IIP3_LEVEL_FILES, levels):
        trace = _trace(level, a3, **options)
        time = trace.pop("time")
        write_wrdata(folder / name, "time", time, trace)


def _levels(a3, levels=LEVELS_DBM, **options):
    result = []
    for level in levels:
        trace = _trace(level, a3, **options)
        result.append(two_tone.level(trace["time"], trace["v(rfout)"], trace["v(emf)"]))
    return result


def test_available_power_of_a_known_source():
    # 6.32 mV peak from 50 ohm is 0.1 uW available
    assert two_tone.available_dbm(2.0 * math.sqrt(2.0 * 50.0 * 1e-7)) == pytest.approx(-40.0, abs=1e-9)
    assert two_tone.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)


def test_products_of_the_bench_tones():
    np.testing.assert_allclose(two_tone.products(), [2.435e9, 2.445e9, 2.455e9, 2.465e9])


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_cubic_reads_its_intercept(sign):
    a3 = sign * _cubic_a3()
    result = two_tone.intercept(_levels(a3))

    assert result.iip3_dbm == pytest.approx(_expected(a3), abs=0.002)
    assert result.iip3_dbm == pytest.approx(IIP3_DBM, abs=0.05)
    assert result.lower_dbm == pytest.approx(result.upper_dbm, abs=0.002)
    assert result.fund_slope == pytest.approx(1.0, abs=0.01)
    assert result.im3_slope == pytest.approx(3.0, abs=0.01)


def test_each_level_reads_the_source_and_the_gain():
    a3 = -_cubic_a3()
    for level, dbm in zip(_levels(a3), LEVELS_DBM):
        assert level.available_dbm == pytest.approx(dbm, abs=1e-6)
        # gain of 12 over the voltage across the matched load, compressed by a3
        amplitude = math.sqrt(2.0 * constants.Z0 * 1e-3 * 10.0 ** (dbm / 10.0))
        fundamental = A1 * amplitude + 2.25 * a3 * amplitude**3
        im3 = 0.75 * abs(a3) * amplitude**3
        assert level.fundamental_mean_db == pytest.approx(20.0 * math.log10(fundamental), abs=1e-4)
        assert level.im3_db[0] == pytest.approx(20.0 * math.log10(im3), abs=1e-3)
        assert level.im3_db[1] == pytest.approx(20.0 * math.log10(im3), abs=1e-3)


def test_levels_in_either_order_give_one_intercept():
    levels = _levels(-_cubic_a3())
    forward = two_tone.intercept(levels)
    backward = two_tone.intercept(levels[::-1])
    assert backward.iip3_dbm == forward.iip3_dbm
    assert backward.fund_slope == pytest.approx(forward.fund_slope, abs=1e-12)


@pytest.mark.parametrize("lower, upper", [(-10.0, -13.0), (-13.0, -10.0)])
def test_worse_product_is_the_figure(lower, upper):
    # lines of slope 1 and 3 that cross at lower and upper dBm
    levels = [
        two_tone.Level(available_dbm=power, fundamental_db=(power + 20.0, power + 20.0),
                       im3_db=(3.0 * power + 20.0 - 2.0 * lower, 3.0 * power + 20.0 - 2.0 * upper))
        for power in LEVELS_DBM
    ]
    result = two_tone.intercept(levels)

    assert result.lower_dbm == pytest.approx(lower, abs=1e-9)
    assert result.upper_dbm == pytest.approx(upper, abs=1e-9)
    assert result.iip3_dbm == pytest.approx(-13.0, abs=1e-9)


def test_post_figures(tmp_path):
    _files(tmp_path)
    figures = post_figures(run_post("iip3", tmp_path))

    assert list(figures) == ["iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "fund_slope", "im3_slope"]
    assert figures["iip3_dbm"] == pytest.approx(_expected(-_cubic_a3()), abs=0.002)
    assert figures["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_simulated_cubic(ngspice):
    folder = ngspice("two_tone_cubic.sp")
    figures = post_figures(run_post("iip3", folder))

    # a1 = 10 and a3 = -1000 across the 50 ohm load cross at -8.75 dBm
    assert figures["iip3_dbm"] == pytest.approx(_expected(-1000.0, a1=10.0), abs=0.002)
    assert figures["iip3_dbm"] == pytest.approx(-8.75, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_linear_output_fails():
    # its products are rounding noise, which neither settles nor follows a slope of 3
    with pytest.raises(MeasurementError):
        two_tone.intercept(_levels(0.0))


def test_spur_floor_fails():
    # a fixed spur at the lower product, as a noise floor would leave it
    a3 = -_cubic_a3()

    def with_spur(time, across_load):
        spur = 1e-4 * np.sin(2.0 * np.pi * 2.435e9 * time)
        return 1.8 + A1 * across_load + a3 * across_load**3 + spur

    with pytest.raises(MeasurementError, match="lower product's slope"):
        two_tone.intercept(_levels(a3, output=with_spur))


def test_compressed_levels_fail():
    # 0.9 dB of compression at the top level, 15 dB under the intercept
    a3 = -_cubic_a3()
    with pytest.raises(MeasurementError, match="fundamental's slope"):
        two_tone.intercept(_levels(a3, levels=(-30.0, -25.0, -20.0)))


def test_close_levels_fail():
    with pytest.raises(MeasurementError, match="span"):
        two_tone.intercept(_levels(-_cubic_a3(), levels=(-40.0, -39.0, -38.0)))


def test_unsettled_output_fails():
    a3 = -_cubic_a3()

    def growing(time, across_load):
        return 1.8 + (A1 * across_load + a3 * across_load**3) * (1.0 - 0.5 * np.exp(-time / 100e-9))

    with pytest.raises(MeasurementError, match="not settled"):
        _levels(a3, output=growing)


def test_long_steps_fail():
    with pytest.raises(MeasurementError, match="steps up to"):
        _levels(-_cubic_a3(), time=np.arange(0.0, 450e-9 + 1e-15, 8e-12))


def test_short_trace_fails():
    with pytest.raises(MeasurementError, match="not inside the trace"):
        _levels(-_cubic_a3(), time=_time(end=300e-9))


def test_tones_off_the_bench_frequencies_fail(tmp_path):
    _files(tmp_path, low=2.44e9, high=2.45e9)
    post_failed(run_post("iip3", tmp_path), "the source does not drive")


def test_exchanged_vectors_fail(tmp_path):
    _files(tmp_path)
    for name in constants.IIP3_LEVEL_FILES:
        path = tmp_path / name
        lines = path.read_text().splitlines(keepends=True)
        lines[0] = lines[0].replace("v(rfout)", "v(swap)").replace("v(emf)", "v(rfout)").replace("v(swap)", "v(emf)")
        path.write_text("".join(lines))
    result = run_post("iip3", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_level_fails(tmp_path):
    _files(tmp_path)
    (tmp_path / constants.IIP3_LEVEL_FILES[1]).unlink()
    post_failed(run_post("iip3", tmp_path), "missing")


def test_missing_source_vector_fails(tmp_path):
    _files(tmp_path)
    trace = _trace(LEVELS_DBM[0], -_cubic_a3())
    write_wrdata(tmp_path / constants.IIP3_LEVEL_FILES[0], "time", trace["time"], {"v(rfout)": trace["v(rfout)"]})
    post_failed(run_post("iip3", tmp_path), "v(emf)")


@pytest.mark.parametrize("case", ["wrdata_truncated_row.dat", "wrdata_nan.dat", "wrdata_empty.dat"])
def test_garbled_level_fails(case, tmp_path):
    _files(tmp_path)
    shutil.copy(CASES / case, tmp_path / constants.IIP3_LEVEL_FILES[2])
    result = run_post("iip3", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert constants.IIP3_LEVEL_FILES[2] in result.stderr


def test_missing_folder_fails():
    post_failed(run_post("iip3", None), "SIGNOFF_DIR is not set")
