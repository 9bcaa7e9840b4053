import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402


@pytest.fixture
def write_case(tmp_path):
    def write(name=None, folder="run", **settings):
        case = make_cases.oscillator(**{**make_cases.CASES.get(name, {}), **settings})
        make_cases.write_case(tmp_path / folder, case)
        return tmp_path / folder

    return write
