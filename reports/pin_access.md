# Pin access

Hit points per signal pin (li1 track crossings holding a whole mcon landing; minimum 2, docs/templates.md).
Measured by `make reports/pin_access.md` (checks/pin_access.py on the built GDS).

| cell | template | pin | hit points |
|---|---|---|---|
| inv_1 | ds272 | A | 2 |
| inv_1 | ds272 | Y | 6 |
| inv_2 | ds272 | A | 2 |
| inv_2 | ds272 | Y | 2 |
| inv_4 | ds272 | A | 2 |
| inv_4 | ds272 | Y | 4 |
| inv_1 | ds333 | A | 3 |
| inv_1 | ds333 | Y | 7 |
| inv_2 | ds333 | A | 3 |
| inv_2 | ds333 | Y | 3 |
| inv_4 | ds333 | A | 3 |
| inv_4 | ds333 | Y | 6 |
