import json
from pathlib import Path

import pytest

from umarel import coefficients

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def design():
    return coefficients.design()


@pytest.fixture(scope="session")
def committed_units():
    return json.loads(coefficients.JSON_PATH.read_text())["units"]


@pytest.fixture(scope="session")
def taps(committed_units):
    return coefficients.realised_taps(committed_units)


@pytest.fixture(scope="session")
def cases():
    return CASES
