# Test cases that fail against the product

Each row: test id, what fails, why. A missed case is marked `xfail(strict=True)` so CI stays green
and the day it passes, strict xfail turns it red and the row comes out.

| test id | what fails | why |
|---|---|---|

None at present: tests/test_geometry.py and tests/test_layout_faults.py pass in full
(`python -m pytest -q tests`: 108 passed).
