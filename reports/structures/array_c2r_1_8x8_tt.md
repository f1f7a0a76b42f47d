# Addressable array 8 x 8 of c2r_1, corner tt (1.8 V, 25.0 C)

64 extracted `c2r_1` cells. Kit decoders: row lines RSn = NAND(row literals), column lines CSn = NAND(column literals, WE); D and !D buffered per row (`buf_2`, `inv_2`); per cell sel = `nor2_1`(RSn, CSn), A = `nand2_1`(sel, !D), B = `and2_1`(sel, D) (unselected: A = 1, B = 0, the cell holds). Read through a tree of 63 kit `mux2_1` (address bit k selects at level k). 2.1 ns per operation, after a global reset (R) of every cell. After every operation every cell's Y is compared with the model (unaddressed cells must hold), and each read's output with the addressed cell's bit.

Cells (layout: sha256 of the generated .mag, first 12 hex): `c2r_1` e6b6346c5c6d.

Operations: 24 (9 writes, 15 reads). Result: **all reads and all cell states as expected**; worst read access (address to output 50 %) 1033 ps (op 14).

| op | operation | address (row, col) | expected | read |
|---|---|---|---|---|
| 0 | write 1 | 0 (0, 0) | | |
| 1 | write 1 | 9 (1, 1) | | |
| 2 | write 1 | 18 (2, 2) | | |
| 3 | write 1 | 27 (3, 3) | | |
| 4 | write 1 | 36 (4, 4) | | |
| 5 | write 1 | 45 (5, 5) | | |
| 6 | write 1 | 54 (6, 6) | | |
| 7 | write 1 | 63 (7, 7) | | |
| 8 | write 0 | 0 (0, 0) | | |
| 9 | read | 0 (0, 0) | 0 | 0 |
| 10 | read | 1 (0, 1) | 0 | 0 |
| 11 | read | 9 (1, 1) | 1 | 1 |
| 12 | read | 10 (1, 2) | 0 | 0 |
| 13 | read | 18 (2, 2) | 1 | 1 |
| 14 | read | 19 (2, 3) | 0 | 0 |
| 15 | read | 27 (3, 3) | 1 | 1 |
| 16 | read | 28 (3, 4) | 0 | 0 |
| 17 | read | 36 (4, 4) | 1 | 1 |
| 18 | read | 37 (4, 5) | 0 | 0 |
| 19 | read | 45 (5, 5) | 1 | 1 |
| 20 | read | 46 (5, 6) | 0 | 0 |
| 21 | read | 54 (6, 6) | 1 | 1 |
| 22 | read | 55 (6, 7) | 0 | 0 |
| 23 | read | 63 (7, 7) | 1 | 1 |

![plot](array_c2r_1_8x8_tt.png)
