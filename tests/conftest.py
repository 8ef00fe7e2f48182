import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The measurement test cases, written by tests/cases/make_cases.py for this run."""
    return make_cases.write_all(tmp_path_factory.mktemp("cases"))
