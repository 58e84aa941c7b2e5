import pytest

import approx_guard

# every comparison in the tests goes through the guard
pytest.approx = approx_guard.approx
