import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sbq.fit import RecordError

ROOT = Path(__file__).resolve().parents[1]


def load_post():
    spec = importlib.util.spec_from_file_location("power_down_post", ROOT / "benches" / "power_down_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def record(pd):
    time = np.linspace(0, 1e-3, 10001)
    return {"time": time, "v(pd)": pd(time), "v(vdd)": np.full_like(time, 1.8)}


def test_release_is_the_last_fall_at_half_supply():
    post = load_post()

    # Sleep twice, with releases at 300 us and 700 us on 5 ns ramps
    def pd(time):
        return 1.8 * (((time > 100e-6) & (time < 300e-6)) | ((time > 500e-6) & (time < 700e-6)))
    release = post.release_time(record(pd))
    print(f"release at {release * 1e6:.3f} us", flush=True)
    assert release == pytest.approx(700e-6, abs=0.2e-6)


def test_release_reads_a_slow_ramp_at_its_middle():
    post = load_post()

    # Fall from 1.8 V to 0 between 400 us and 600 us
    def pd(time):
        return 1.8 * np.clip((600e-6 - time) / 200e-6, 0, 1)
    release = post.release_time(record(pd))
    print(f"release at {release * 1e6:.3f} us", flush=True)
    assert release == pytest.approx(500e-6, abs=0.2e-6)


def test_pd_never_released_is_an_error():
    post = load_post()
    with pytest.raises(RecordError):
        post.release_time(record(lambda time: 1.8 * (time > 100e-6)))
