import pytest

import approx_guard

# approx guard for every test
pytest.approx = approx_guard.approx
