# Shared test helpers

import pytest

from tutbrick.primitives.base import ParameterError


@pytest.fixture
def refused():
    """Build with a changed parameter, expect a refusal and check its words."""
    def check(build, change, words):
        print(f"refusing {change}")
        with pytest.raises(ParameterError) as caught:
            build(**change)
        print(caught.value)
        for word in words:
            assert word in str(caught.value)
    return check
