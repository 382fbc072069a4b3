# ============================================================================
# conftest.py: synthetic rawfiles written once a test session
# ============================================================================
import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def synthetic(tmp_path_factory):
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    make_cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(make_cases)
    folder = tmp_path_factory.mktemp("cases")
    make_cases.write_synthetic(folder)
    return folder
