# Test cases that fail against the product

Each row: test id, what fails, why. A missed case is marked `xfail(strict=True)` so CI stays green
and the day it passes, strict xfail turns it red and the row comes out.

| test id | what fails | why |
|---|---|---|

None at present: every test in tests/ passes (`make unit`).
